# Ripple read as a quasi-static supply

The first form of the ripple bench treated the ripple as a slow supply change. A 10 MHz period holds 80 reference periods and the ripple's slope is at most 1.26 mV/ns, so the line moves by at most 1.6 mV of vcc within one period. We ran the 4x deck at vcc and at vcc ± 20 mV, each from its own operating point with vctrl held at the lock value, read the four edge positions of a reference period over the last two periods of each run, and took the added DJ as the spread of the three patterns together less the spread of the nominal one. That reading is still in the bench as its `static` entry.

## What went wrong

A run in which vcc followed the ripple itself, a sine started at its zero crossing 5.4 ns into the run and taken against a run with vcc held, did not follow the three fixed-vcc runs. At tt the last edge of each reference period came up to 1.95 ps earlier than the fixed runs gave for the vcc of its time. The gap built up over about 3 ns after the slope began, then followed the slope down and fell to 0.1 ps at the crest. The line therefore answers the rate of change of vcc as well as its value, and the quasi-static reading misses that part.

The two-phase fit of doc/notes/ripple-bench.md measures it. Per edge position, the fixed-vcc runs give half the crest-to-trough shift, and the fit gives the amplitude at 10 MHz:

| Corner | half shifts, fixed vcc (ps) | amplitudes at 10 MHz (ps) | added DJ, fixed vcc (ps) | added DJ, fit (ps) |
|---|---|---|---|---|
| tt | 0.72, 0.96, 1.16, 1.32 | 0.74, 1.27, 1.83, 2.24 | 1.66 | 2.01 |
| ss | 1.15, 1.36, 1.54, 1.81 | 1.08, 1.39, 1.73, 2.26 | 2.50 | 2.57 |
| ff | 0.48, 0.78, 1.08, 1.22 | 0.54, 1.10, 2.00, 2.49 | 1.30 | 1.64 |

The position nearest the reference moves alike in both. Along the line the 10 MHz amplitude grows up to twice the fixed-vcc figure, and leads of up to 62° past inversion show the slope's part. The quasi-static reading was low by 3 to 21 %.

## Likely cause

We reran the two slope decks by hand with ngspice and the bias nodes saved. Five nanoseconds into the ripple's steepest rise, the gate of the stages' PMOS loads (vpg) lagged vcc by 1.4 mV more than in the held run, while the swing reference (vsw) lagged by 0.55 mV and vctrl moved by under 0.01 mV. The replica amplifier sets vpg, and with its pole at 139 to 187 MHz the gate trails a rising vcc by about a nanosecond of slope. The loads then see more gate drive, their resistance falls and the stages speed up, which matches edges that come early while vcc rises and more so along the line. No run with the gate held to vcc at high frequency was made, so this remains the likely cause rather than a proven one.

## Fix

The bench now fits both phases of the ripple from a trough start (doc/notes/ripple-bench.md), and dj_added_ps comes from that fit. Every corner still meets the stretch row with room. A capacitor from vpg to vcc, or a faster replica amplifier, would be the levers if the ripple figure ever has to fall.

## Runs

- Fixed vcc: `tclsh benches/ripple.tcl static`, with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER, SIGNOFF_VCC, SIGNOFF_VDD and SIGNOFF_TEMP set as signoff sets them, the header and netlist taken from the corner's `signoff sim signoff/titdll.toml ripple` run. It took 26, 36 and 31 CPU s at tt, ss and ff.
- Two-phase fit: `signoff sim signoff/titdll.toml ripple --corner tt` (and ss, ff).
- The slope runs came from an earlier form of the bench that started the sine at 5.4 ns. That form was replaced by the trough start, which leaves the operating point where the ripple has no slope.
