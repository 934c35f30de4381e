# PFD and comparator benches lose the operating point at the crossings

Two of the crossing runs stopped without a figure because ngspice found no operating point. In both the self-heating node of an npn13G2 in the PTAT core of ireference (xref.xq1) went to NaN, and dynamic gmin, true gmin and source stepping all failed, as in line-operating-point.md. Neither bench retried with another aid, so the run ended and every row of the bench was unmeasured there.

| Bench, crossing | Deck that failed | CPU (s) |
|---|---|---|
| pfd, slow_cold | `pfd_bias.sp`, the operating point of band 7 at vwhi, after 15 good points in the same run | 11.9 |
| comparator, fast_passives | `run.sp` at −40 °C, the transient's operating point (the 125 °C run passed) | 14.6 for both temperatures |

The commands were `signoff sim benches/crossings.toml pfd --corner slow_cold --out build/crossings/slow_cold/pfd` and `signoff sim benches/crossings.toml comparator --corner fast_passives --out build/crossings/fast_passives/comparator`. The model bench at slow_cold runs the same bias deck for its pump and stopped there too, after it had written its line card (bands 2 to 7 at −40 °C), in 167 CPU seconds (`signoff sim benches/crossings.toml model --corner slow_cold --out build/crossings/slow_cold/model -j 1`).

## The bias deck of the pfd bench

The deck solves 16 operating points in a row (bands 0 to 7, vctrl at vwlo and at vwhi) with 1 Tohm from every node to ground. We ran the written deck again by hand with other shunts:

| Shunt (ohm) | Points solved | Failed |
|---|---|---|
| 1e12 (the bench) | 15 | band 7 at vwhi |
| 1e11 | 15 | band 6 at vwlo |
| 1e10 | 14 | bands 2 and 6 at vwlo |
| 1e9 | 16 | none |

The failing point moves with the shunt, so the circuit has a solution at each point and the failure is numerical.

### Fix

Every deck of `benches/pfd.tcl` now runs through `spice::simulate` with a list of aids. The first aid is the deck's own setting (1 Tohm for the bias and operating-point decks, nothing for the pump and transient decks), so a deck that solves is written and run as before. A deck that loses its operating point runs again with 10 Gohm and then 1 Gohm on every node, and the bench prints a note naming the shunt that served. At slow_cold the bias deck failed at 1 Tohm and 10 Gohm and solved at 1 Gohm, which carries at most 2.5 nA against a pump bias of 58 µA and more.

| Row | Limit | slow_cold | tt | ss | ff |
|---|---|---|---|---|---|
| PFD reset loop at 840 MHz (ns) | < 0.6 | 0.5194 | 0.3748 | 0.5195 | 0.2721 |
| lock window edge, early (ps) | 30 to 100 | 85 | 65 | 83 | 45 |
| lock window edge, late (ps) | 30 to 100 | 95 | 63 | 79 | 41 |
| wrong-sign net charge | 0 | 0 | 0 | 0 | 0 |
| UP and DN mismatch (%) | ≤ 1 | 0.047 | 0.125 | 0.200 | 0.120 |
| pump headroom (mV) | ≥ 20 | 228.7 | 199.6 | 34.4 | 275.8 |
| CPU seconds of the run | | 56 | 21 | 30 | 25 |

These are schematic figures, from `signoff sim benches/crossings.toml pfd --corner slow_cold --out build/mends/pfd_after_slow_cold -j 1` and `signoff sim signoff/titdll.toml pfd --corner C --out build/mends/pfd_after_C -j 1` for C in tt, ss and ff. The slow_cold run spent about 20 CPU seconds on the two failed tries of the bias deck. The late window edge at slow_cold sits 5 ps inside its limit, the least margin of any pfd figure at the crossings.

At tt we also ran the bench as it was before the change (`git show HEAD:benches/pfd.tcl`) by hand, with the header and netlist of the tt run above. Every figure and note it printed, and every measured value in the logs of the bias, pump, sign and window decks, was the same as in the run with retries. The ss and ff figures are those of the README's table.

## The comparator deck

The −40 °C deck, run by hand with 10 Gohm shunts in place of 1 Tohm, converged and tripped once on each side. The shunt moves the thresholds, though: vwhi read 0.726355 V with 10 Gohm against 0.726307 V with 1 Tohm. A plain deck cannot retry, so we looked for a start that solves without moving anything.

### Fix

`benches/comparator.sp` now sets `.nodeset v(pbias)={vcc-1.17} v(nbias)=0.94`, the levels of the mirror gates of ireference at this crossing, and keeps 1 Tohm on every node. The node sets only choose where Newton starts, so the circuit and its solution are those of before. At fast_passives and −40 °C the deck converged and tripped once on each side, at 0.72897 V rising and 0.72366 V falling on the high side (vwhi 0.72631 V) and 0.45836 V falling and 0.46444 V rising on the low side (vwlo 0.46131 V).

We ran the comparator bench at tt, ss and ff before and after the change (`signoff sim signoff/titdll.toml comparator --corner C --out build/mends/comparator_before_C -j 1`, and `_after_` with the node sets), and at the four crossings after it (`signoff sim benches/crossings.toml comparator --corner C --out build/mends/comparator_after_C -j 1`).

| Corner | Trips at −40 °C, 125 °C | Printed figures against the run before | CPU (s), both temperatures |
|---|---|---|---|
| tt | 2, 2 | all the same | 12.0 |
| ss | 2, 2 | all the same | 12.2 |
| ff | 2, 2 | all the same but one (below) | 11.9 |
| slow_cold | 2, 2 | | 12.9 |
| fast_hot_low | 2, 2 | | 13.5 |
| slow_passives | 2, 2 | | 13.8 |
| fast_passives | 2, 2 | −40 °C had no figure before | 13.2 |

At ff and 125 °C the low trip on the falling control moved from 0.377788 V to 0.377794 V, so the low hysteresis reads 1.9442 mV in place of 1.9497 mV. The operating point differs there only within the solver's tolerance, and the transient carries that difference to the trip. Every other printed figure at tt, ss and ff, at both temperatures, is the same to the last printed digit.

## Status

Both benches now give their figures at every crossing, and every row holds.

The model bench runs the pfd bench's decks for its pump (`pfd::bias_range` and the rest), so it gets the same retry. We ran it again at slow_cold (`signoff sim benches/crossings.toml model --corner slow_cold --out build/mends/model_after_slow_cold -j 1`, 412 CPU seconds). Its bias deck ran with 1 Gohm after losing the operating point, and every model row held:

| Row | Limit | slow_cold |
|---|---|---|
| lock flag after reset release, worst of 760, 800, 840 MHz (µs) | ≤ 5 | 2.25 |
| lock flag falls through the −40 to 125 °C ramp and back | 0 | 0 |
| phase error through the ramp (ps) | ≤ 40 | 2.4 |
| monitor count in 1x, 2x, 4x | 64, 128, 256 ± 1 | 64, 128, 256 |
| monitor flag: every mode clean, stuck tap, dead output | 0, 1, 1 | 0, 1, 1 |
| 1.4 GHz reference: cal_fail, lock | 1, 0 | 1, 0 |

These come from the model (`model/`) with its line card fitted at the corner.
