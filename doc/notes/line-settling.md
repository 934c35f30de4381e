# A line that settles

Each stage is now two poles in cascade. A pre-stage at a quarter of the output pair's current drives a light internal node (mp, mn), and the output pair drives the tap. The tap wiring of about 80 fF a node stays the node capacitance, so the output pole is made shorter by current. The internal node carries the junctions of both pairs and 5 fF of wiring. Both poles now settle within half a period at a stage delay of T/8, and a stage passes on its input's duty instead of adding to it.

| Part | Devices | Current at lock | Sized for |
|---|---|---|---|
| pre-stage pair | two npn13G2 (Nx=1) a side | x I_band / 2 | parallel instances average the kit's area draw against the tap slope |
| pre-stage loads | rppd 28 um and a 12 um hv PMOS a side | | exactly the replica half stage, so vpg sets V_sw here too |
| output pair | one npn13G2 (Nx=1) a side | 2 x I_band | |
| output loads | rppd 7 um and a 48 um hv PMOS a side | | four replicas in parallel |
| tails | five master copies (Nx=1, 2 kohm each), one for the pre-stage and four for the pair | 2.5 x I_band | |

V_sw drops from 250 to 190 mV at 27 C (swing reference of four 10.64 um units), which brings band 3 at vmid back to one period at 800 MHz. The crossing slope follows the current into the tap, not the swing, so the lower swing costs no slope.

The load gates now carry 2.5 times the PMOS width, which took the bandwidth from vctrl to vpg down to 55.4 MHz at band 7 and vwhi at tt. The replica amplifier's tail went from eight to sixteen units (130 uA a side), and the lowest point is back at 103.6 MHz.

## Tail ratio and pump

The tail master, ibp and the band DAC are unchanged. Only the ratio of the stage tails to the master changed, from two emitters at 1 kohm (x I_band a stage) to five single-emitter copies of the master at 2 kohm each (2.5 x I_band a stage, 0.5 of it in the pre-stage). The pump still copies x I_band through ibp, so its ratio needs no change for the tail current itself. The line gain at lock at tt moved from 0.94 ns/V (band 4, present line) to 1.13 ns/V (band 3) on the same schematic, and the loop bandwidth moves with it.

## Power

The line and its bias (ten stages, linebias, banddac, ireference) draw 4.42 mA from vcc at tt in band 3 at vmid in the plain deck below, against 2.10 mA for the present line. The line bench's supply_ma (line, bias and the whole schematic combiner at the same point) reads 13.93 mA against 11.60 mA. That is 2.32 to 2.33 mA more, within the 2.5 mA that the chip's power budget leaves the line.

## Tap duty in the line bench

The line bench now holds vctrl at the lock point at 800 MHz that it already finds, runs the loop's reference (50.5 % duty, 40 ps edges) for 16 periods and prints the duty of every tap over the last six and a half. tap_duty_error_pct is the largest distance of a tap's duty from 50.5 %. A tap with a missing or extra edge in the window, or a cycle more than 5 % off the period, fails the run. The self-test checks taps of 50.5 to 62.5 % duty, p and n swapped, a period off by two, a missing pulse, a flat tap, a missing column and a NaN.

The start-up deck of the bench now runs at 0.2 ns steps. At 0.5 ns the two-pole line stopped on a NaN in an HBT's self-heating node at 0.545 us, in the DAC, the reference or the replica from one run to the next, with a shunt of 1 Tohm or 10 Gohm.

## Attempts

Plain deck of the line alone (build/line/plain): ten stages with linebias, banddac and ireference, the drawn tap loads (52 fF to ground a side and 28 fF from p to n), combiner_load and c2c_load on every tap, band 3 with vctrl at vmid, a 50.5 % reference through 50 ohm with 40 ps edges, 20 ns of trap at 10 ps steps, duties over the last six periods. Schematic, no mismatch.

| Attempt | Stage | tt duty t0 to t8 (%) | Largest error (%) | Line (ps) | Line current (mA) |
|---|---|---|---|---|---|
| present | one pole, 150 uA | 50.61 to 51.64, rising | 1.14 | 1320.5 | 2.10 |
| 1 | pre-stage 0.5x, output 1.5x | 50.50 to 50.55 | 0.05 | 1545.8 | 3.57 |
| 2 | pre-stage 0.5x, output 2x | 50.50 to 50.21 | 0.29 | 1376.6 | 4.28 |
| 3 | pre-stage 1x, output 1.5x | 50.53 to 50.33 | 0.17 | 1391.3 | 4.29 |
| 4 | as 1, V_sw at 0.88 | 50.51 to 50.27 | 0.23 | 1442.3 | 3.57 |
| 5 | as 1, V_sw at 0.8 | 50.50 to 50.14 | 0.36 | 1369.5 | 3.57 |
| 6 | as 1 with the pre-stage swing halved, V_sw at 0.8 | 50.45 to 48.99, falling | 1.51 | 1295.2 | 3.57 |
| 7 | as 2, V_sw at 0.8 | 50.47 to 49.99 | 0.51 | 1215.7 | 4.29 |
| 8 | as 7, two pre-stage instances a side | 50.48 to 50.05 | 0.45 | 1281.4 | 4.29 |
| 9 | as 8, V_sw at 0.84 | 50.48 to 50.10 | 0.40 | 1316.3 | 4.29 |
| 10 (chosen) | as 8, V_sw at 0.76 | 50.47 to 50.00 | 0.50 | 1246.0 | 4.29 |

The line currents of attempts 2, 3 and 7 to 10 are before the replica amplifier's change, which adds 0.13 mA (4.42 mA for attempt 10 with it). Attempt 6 failed: with half the swing on the internal node the output pair does not switch fully, and its rise and fall differ by about 2 ps a stage. Attempt 10 at ss reads 50.50 to 50.27 % (0.23 %, 1553.6 ps, 4.59 mA) and at ff 50.46 to 49.98 % (0.52 %, 1055.3 ps, 3.93 mA).

## Line bench

Schematic runs on a copy of circuits/ whose line_combiner carries the wiring of the drawn taps (52 fF to ground a side and 28 fF from p to n on every tap) and whose stage carries 5 fF on mp and mn, with signoff/titdll.toml pointed at the copy (build/line/dev.toml): `signoff sim build/line/dev.toml line --corner tt --schematic`, and the same at ss and ff.

| Figure | Limit | present, tt | tt | ss | ff |
|---|---|---|---|---|---|
| f_low_mhz | at most 760 | 459.5 | 486.4 | 401.3 | 569.5 |
| f_high_mhz | at least 840 | 1109.1 | 1217.2 | 961.9 | 1413.9 |
| overlap_frac | at least 0.3333 | 0.471 | 0.603 | 0.594 | 0.585 |
| tuning_pct | at most 30 | 19.75 | 28.06 | 25.21 | 28.39 |
| vctrl_bw_mhz | at least 60 | 169.0 | 103.6 | 117.5 | 95.6 |
| lock_code, lock_vctrl (V) | | 4, 0.597 | 3, 0.616 | 6, 0.617 | 2, 0.546 |
| k_ns_per_v | | 0.94 | 1.13 | 0.81 | 1.47 |
| tap_duty_error_pct | at most 1 | | 0.50 | 0.63 | 0.49 |
| CPU (s) | | 463 | 689 | 767 | 785 |

The tap duties from t0 to t8 read 50.47 to 50.00 % at tt, 50.47 to 49.87 % at ss and 50.47 to 50.01 % at ff, each falling by a little less than 0.1 % a stage. The CPU time rose by half at tt: the start-up deck at its shorter step took 97 s against 14 s, each ramp about 15 s more for the second pole's nodes, and the duty deck 23 s. The tuning rose from 19.8 to 28.1 % at tt, because a stage that settles follows 1/x more closely than one that carries part of the last edge (line-delay-law.md).

## Mismatch

`signoff sim -j 1 build/line/dev.toml combiner --corner tt --schematic --samples 6`. Schematic. Every sample finds a lock band (band 4, which the bench's start picks at tt), and duty_3g2 reads 45.72 to 52.26 %.

| Run | Lock (band, V) | Tap duty t0 to t8 (%) | 3.2 GHz duty (%) |
|---|---|---|---|
| no mismatch | 4, 0.527 | 50.52 50.54 50.57 50.59 50.62 50.64 50.67 50.73 50.77 | 48.60 |
| sample 1 | 4, 0.533 | 51.08 50.82 51.09 51.04 49.56 49.89 49.91 49.49 49.26 | 51.91 |
| sample 2 | 4, 0.507 | 50.46 50.26 50.69 51.91 51.26 50.47 50.59 50.22 49.34 | 47.25 |
| sample 3 | 4, 0.518 | 49.96 50.18 48.81 48.74 47.44 48.33 47.46 47.28 47.16 | 45.85 |
| sample 4 | 4, 0.514 | 50.57 49.59 50.38 50.35 51.51 51.38 52.65 52.37 52.73 | 52.26 |
| sample 5 | 4, 0.510 | 50.70 51.61 50.32 50.23 51.18 51.51 51.81 52.57 53.16 | 45.88 |
| sample 6 | 4, 0.585 | 50.59 50.11 50.39 50.93 50.07 50.13 49.57 48.91 48.32 | 45.72 |

The duty of a sample now wanders by a stage's own offset and no longer grows along the line. Sample 6, which found no band on the drawn block, locks at 0.585 V.

At ff (`--corner ff`) every sample and the run without mismatch lock in band 2 (0.528 to 0.583 V), and the run without mismatch reads 50.52 to 50.78 % from t0 to t8. At ss (`--corner ss`) samples 1, 2, 3, 5 and 6 lock in band 5 or 6 (0.711 to 0.750 V). Sample 4 found its band (band 5 at 0.718 V, 1248.5 ps), but its next run and the first run without mismatch found no operating point with any aid of the bench, on a NaN in the self-heating node of the reference's xq1 (combiner-operating-point.md), so both count as runs without a value. They must start from a supply ramp or from node sets of a converged run of the same band.

The run without mismatch at tt took 363 s of a single thread (three search and four final runs), against 202 s for the present line (two and four).

The present line in the same bench (`signoff sim -j 1 build/line/base.toml combiner --corner tt --schematic --samples 6`, the tree's cells with the same tap wiring) reads 50.59 to 52.29 % without mismatch, up to 70.2 % at t8 under mismatch, and sample 5 finds no band (closest line 1236.3 ps in band 3 at 0.568 V).

The line's share of one interval is still too large. We took each stage's rising delay (t_k to t_k+1) from the lock run of every sample, less the same interval of the run without mismatch. The 48 differences have an rms of 3.95 ps against the 2.1 ps budget, with the largest at 11.9 ps (sample 5, stage 2). The present line gives 5.66 ps over the 40 intervals of its five locked samples. At ff the new line gives 3.71 ps, and at ss about 4.3 ps (six lock runs about their own mean, since the run without mismatch has no figure).

The plain deck with the kit's mismatch sections and seeds 1 to 6 gives 3.92 ps for the same stage (the mean of each sample taken out, as the lock does), so it stands in for the bench. With two output pair instances a side it gives 3.05 ps and the line slows from 1244.6 to 1324.4 ps. Halving the output pair's variance removed about 6.1 ps², so that pair's offset, seen against the slow internal node, accounts for about 3.5 ps of the 3.9 ps. The internal node is not as light as planned, because the output pair's collector-base capacitance appears there multiplied by the pair's gain of about 7. A cascode on the output pair, or more pre-stage current, would steepen that node. More instances alone would need about ten a side.

## Open

- The line's share of an interval under mismatch, 3.95 ps against 2.1 ps at tt, 4.3 ps at ss and 3.71 ps at ff.
- The combiner bench's operating point at ss (sample 4 and the run without mismatch).
- The tuning reads 28.1 to 28.4 % at tt and ff against the 30 % limit.
- The layout. build/layout/line_combiner.spice no longer matches the schematic, so every bench that holds the extraction stops until the block is drawn again. The internal node must stay light in the layout (5 fF of wiring was allowed for it here), and an extraction will be slower than this schematic with the tap wiring added. The stage has no capacitor of its own, so on the bare schematic of circuits/ (no tap wiring) every band is faster than one period inside the window at tt and the line bench stops without a lock point (`signoff sim signoff/titdll.toml line --corner tt --schematic`).

## On the extraction

The first extraction of the two-pole line (`make layout`, then `signoff sim signoff/titdll.toml line --corner tt`, and ss, ff) missed two rows:

- tap_duty read 1.52, 1.98 and 1.16 % at tt, ss and ff. Every stage's rising crossing came about 2 ps after its falling one, from a side difference of the drawn stage cell. The odd stages are now crossed, so the difference cancels in pairs, and the row reads 0.59, 0.53 and 0.53 % (doc/notes/line_combiner-redraw.md).
- line_vctrl_bandwidth read 63.1, 58.6 and 67.9 MHz. An .ac run of that deck at band 0 and vwlo at ss put the pole at vtb (60.9 MHz against 177 MHz at iband): vtb carries the bases of fifty tail copies, about 0.9 pF, against the degenerated master. A follower now drives vtb from the master's collector, compensated by 0.1 pF there, and the row reads 111.8, 106.0 and 109.1 MHz with no peaking from vctrl to vpg at that point.

With the follower the tails no longer lose their base current to the master, so the bands moved up by about 10 % at ss and the tuning rose to 29.9 % at tt and 30.35 % at ff, against 30 %. The v2i's steered share is now 0.53 of I_v instead of 0.56 (x from 0.73 to 1.27), and band_tuning reads 28.1, 26.4 and 28.6 %.
