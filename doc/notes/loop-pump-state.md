# Pump state at the start of the loop runs

The settling run, the cycles from 10 ps and the cycles from a tenth of a period all start from a state run: the supplies ramp with uic, vctrl is held by a bench source, and the pump's switches are off. The run then hands every node voltage to the loop run as .ic.

## What failed

With the pump that copies ibias exactly, the first loop bench on the two-pole line (`signoff sim signoff/titdll.toml loop --corner tt` at commit e0fbb4f, extraction) did not lock. The settling run ended 29 ps off with lock_cycles = 0, and the cycles from 10 ps held their error for three cycles, then ran away to a fitted static error of 367 ps. We reran the cycles deck of that run with the pump's nodes saved:

- Before the enable, the dummy node sat at 1.11 V and the main source's drain (srcp) at 1.12 V, against vctrl at 0.583 V. The dummy follower could not hold the dummy node at vctrl.
- The main sink's gate (vbsnk) read 0.279 V at the start and rose by about 1 mV a ns. The sink replica's gate, which it follows through its 100 kohm and 0.5 pF filter, read 0.35 V. The main sink therefore carried a small part of the source's current, and the rest went into the dummy node, more than the follower could sink.
- At the first enabled cycle (UP 6.902 to 7.129 ns, DN 6.887 to 7.129 ns) srcp fell from 1.12 to 0.76 V into vctrl. vctrl rose by 74 mV in one cycle, about 78 fC, and each later cycle added more.

Cause: the state run stopped 0.1 us after the 0.2 us supply ramp, two time constants of the sink gate filter. The filter is there on purpose: at 3.7 ns a fast vctrl step moved the sink gate enough to give a wrong charge sign (doc/notes/pump-exact-copy.md). On the die the sequencer waits 1 us with the pump held before the search, so the filter has settled long before the loop closes.

## Fix

The state runs now last 0.5 us, 0.3 us past the ramp (six time constants of the filter). This adds about 44 CPU s to each state run at tt.
