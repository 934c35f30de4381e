# Ripple bench

The specification's stretch row asks for the deterministic jitter that 20 mV of 10 MHz ripple on the 2.5 V rail adds at 3.2 GHz, shown by transistors. We take the 20 mV as the ripple's amplitude, so vcc swings 40 mV from trough to crest. Read as 20 mV peak to peak, the figure would be about half, since a response linear in the ripple fits every shift we measured within 0.06 ps.

## What is run

`benches/ripple.tcl` holds the combiner bench's 4x deck: the extracted line_combiner, the bias blocks (ireference, banddac, linebias), a converter load on every tap, outbuf into 150 fF a side and div8 on the combiner output, all on transistors. It sources `benches/combiner.tcl` and finds the lock point with the combiner bench's own search and lock run (band, vctrl, and a 4x run within 3 ps of one period). In every 4x run vctrl sits on the pump's loop capacitor (cap_cmim, 30.5 by 30.5 µm) preset to the lock value, rather than on a bench source.

From the lock point two more 4x runs of 35.4 ns at the 10 ps step follow:

- the ripple run, with vcc = vcc − A cos(2π · 10 MHz · t), so that the operating point sits at the trough where the ripple has no slope, and the steepest rise comes at 25 ns;
- the held run, the same deck with vcc fixed.

Both are read from 5.4 ns on, after the line has settled from the deck's balanced start. Each output rising edge of the ripple run is taken against the edge of the same place in the held run, so that the line's own slow drift drops out. The shifts of each of the four edge positions of a reference period are fitted by least squares to a x + b y, where x is the ripple in phase with vcc and y the ripple a quarter period ahead. The fit gives each position an amplitude and a lead over the ripple. The added jitter is the peak-to-peak over a whole ripple period of each position's mean offset plus or minus its amplitude, less the peak-to-peak of the mean offsets alone (dj_steady_ps), which is the held run's own DJ.

The 30 ns cover about a third of the ripple period, from near the trough through the steepest rise. The fit residual stays under 0.06 ps at every corner, so each position moves as a sinusoid at the ripple's frequency, and the rest of the period is taken from the fit rather than run.

## What the figure includes

- The line, combiner, output buffer and bias blocks with their supply paths, including the reference buffer seeing its input common mode move against its own rail. The reference itself is an outside source and keeps its common mode.
- vctrl held on the loop capacitor. The converters, detector and pump are not in the deck, so the loop does not track the ripple. vctrl swings by 0.012 to 0.020 mV peak to peak in the ripple runs and by 0.003 to 0.037 mV in the held runs, so the ripple couples nothing of weight into it.
- The loop's tracking is not included. Near its bandwidth (9 to 19 MHz at the lock points) the loop removes part of the line's share of each shift and none of the rest. As an estimate, a first-order loop of 12.8 MHz passes the line's share at 10 MHz with a gain of 0.62 and a lead of 52°, which at tt takes the largest amplitude from 2.24 to about 1.2 ps. The held figure therefore reads high. The fixed-vcc form of this bench, which read lower, is in doc/notes/ripple-quasi-static.md. The closed loop with ripple was not run, since ten cycles of the whole transistor deck already take about 250 CPU s at tt.
- No random jitter. The runs are noiseless, and every figure here is deterministic.

## Results

Extraction (the drawn line_combiner), with the other blocks as their schematics. `signoff sim signoff/titdll.toml ripple --corner tt` (and ss, ff).

| Figure | tt | ss | ff |
|---|---|---|---|
| dj_added_ps, limit 10 (stretch) | 2.01 | 2.57 | 1.64 |
| DJ without ripple, vctrl held (ps pp) | 6.33 | 7.05 | 4.93 |
| DJ with ripple (ps pp) | 8.34 | 9.61 | 6.56 |
| edge amplitudes, four positions (ps) | 0.74 to 2.24 | 1.08 to 2.26 | 0.54 to 2.49 |
| leads over vcc's ripple (°) | −162 to −127 | −179 to −144 | −148 to −118 |
| fit residual, worst position (ps rms) | 0.025 | 0.029 | 0.053 |
| band and vctrl of lock | 4, 0.547 V | 5, 0.6375 V | 2, 0.5977 V |
| CPU s, whole bench | 60 | 68 | 77 |

A lead near −180° means that an edge comes earlier as vcc rises. The position that moves least (0.74 ps at tt) is the one nearest the reference, and the amplitude grows along the line.

## Time step

The 4x decks keep the combiner bench's 10 ps step. At tt the bench read the following with `TITDLL_RIPPLE_STEP_PS` set for the run:

| Step | dj_added_ps | largest amplitude (ps) | CPU s |
|---|---|---|---|
| 10 ps | 2.009 | 2.240 | 58 |
| 5 ps | 2.060 | 2.409 | 92 |
| 2.5 ps | 2.047 | 2.392 | 132 |

The 10 ps figure lies 0.04 ps under the 2.5 ps figure, against a limit of 10 ps, so the bench keeps 10 ps and about 3.4 CPU minutes over the three corners. Reproduce with `TITDLL_RIPPLE_STEP_PS=2.5 signoff sim signoff/titdll.toml ripple --corner tt`.
