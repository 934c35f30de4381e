# Pump state at the start of the loop runs

The settling run, the cycles from 10 ps and the cycles from a tenth of a period all start from a state run: the supplies ramp with uic, vctrl is held by a bench source, and the pump's switches are off. The run then hands every node voltage to the loop run as .ic. The pump that copies ibias exactly sets its main sink's gate through a replica amplifier and an RC filter, and the first loop runs on the two-pole line showed that this filter's time constant matters twice.

## The cycles ran away

With the filter at 100 kohm and 0.5 pF (50 ns), the first loop bench on the two-pole line (`signoff sim signoff/titdll.toml loop --corner tt` at commit e0fbb4f, extraction) gave cycles from 10 ps that held their error for three cycles and then ran away, to a fitted static error of 367 ps. We reran the cycles deck of that run with the pump's nodes saved:

- Before the enable, the dummy node sat at 1.11 V and the main source's drain (srcp) at 1.12 V, against vctrl at 0.583 V.
- The main sink's gate (vbsnk) read 0.279 V and rose by about 1 mV a ns towards the replica's 0.35 V. The main sink carried a small part of the source's current, and the rest went into the dummy node, more than its follower could sink.
- At the first enabled cycle srcp fell from 1.12 to 0.76 V into vctrl, which rose by 74 mV, about 78 fC, in one cycle.

The state run had stopped 0.1 us after the 0.2 us supply ramp, two time constants of the filter. With the state runs lengthened to 0.5 us the cycles settled (static error read from the cycles, correction 6.2 % a cycle at tt).

## The settling run crept

With the state runs at 0.5 us, the settling run (behavioural line, transistor pump) still ended 26 ps off with no cycle in lock: after its first fast cycles vctrl crept by about 0.15 mV a cycle, from 33 to 24 ps of error over 60 cycles. The sink gate lagged the source gate (about 4 ns) through its 50 ns filter while vctrl moved, and the dummy follower, which crosses over at 5 to 30 MHz, could not hold the dummy node at vctrl against the difference. Reruns of that settling deck with the pump changed (tt, phase error at the converters every third cycle from the enable):

| Pump | error at 130 ns (ps) | cycles within 20 ps |
|---|---|---|
| sink filter 50 ns | 24 | 0 |
| sink filter 50 ns, dummy follower twice as wide | 22 | 0 |
| sink filter 10 ns (50 kohm, 0.2 pF) | 10 | about 30 |

## Fix

The sink gate filter is 50 kohm and 0.2 pF, about 10 ns, between the 3.7 ns that gave a wrong charge sign after a -0.4 T step at ss (doc/notes/pump-exact-copy.md) and the 50 ns that made the loop creep.

## The state runs must be long

With the 10 ns filter and the state runs cut back to 0.3 us, the CI run of commit 04deb0f locked the settling run at every corner (31, 52 and 44 cycles in lock at tt, ss and ff), but at tt the cycles from 10 ps went -15.2, -15.2, -15.1, -14.1, -11.1, -6.9, -2.7, 1.2, 4.5, 7.3 and 9.7 ps: they crossed zero and kept going, and the fit read a static error of 53.9 ps. The same cycles deck rerun with the sink filter at 20 and 30 ns (100 kohm with 0.2 and 0.3 pF) went the same way (-15.2 to +12.2 and +13.2 ps), so the filter does not cause it. In the run with 0.5 us state runs (50 ns filter) the cycles went from -16.5 to -3.8 ps without crossing. We have not found which node is still moving 0.1 us after the ramp; the self-heating of the line's HBTs, whose current the two-pole stage raised 2.5 times, is the suspect. The state runs are back at 0.5 us.

Runs: the settling and cycles decks of `signoff sim signoff/titdll.toml loop --corner tt`, rerun by hand with ngspice in a copy of their folder, with the pump lines of their cells.spice changed.
