# Crossing corners

The corners of CI move process, passives, supplies and temperature together (ss with wcs passives and HBTs at 125 °C and low supplies, ff with bcs at −40 °C and high supplies). We ran the shortest bench of each block, and the combiner, loop and model benches, once at four crossings that the specification's ranges allow, outside CI. `benches/crossings.corners.toml` holds the corners, `benches/crossings.toml` adds them to the benches of `signoff/titdll.toml`, and `benches/crossings_drawn.toml` adds them to the drawn block's configuration. `make crossings` runs every bench below except the combiner, the loop and the model, one run at a time.

| Corner | MOS | rppd and MIM | npn13G2 | vdd (V) | vcc (V) | Temperature (°C) |
|---|---|---|---|---|---|---|
| slow_cold | ss | wcs | wcs | 1.14 | 2.375 | −40 |
| fast_hot_low | ff | bcs | bcs | 1.14 | 2.375 | 125 |
| slow_passives | ff | wcs | bcs | 1.2 | 2.5 | 27 |
| fast_passives | ss | bcs | wcs | 1.2 | 2.5 | 27 |

The two passive crossings sit at 27 °C and nominal supplies, so that only the models are crossed. The comparator row is run at −40 and 125 °C at every corner, so for the comparator these corners set only the models and supplies.

Each run is `signoff sim CONFIG BENCH --corner CORNER --out build/crossings/CORNER/BENCH -j 1`, with CONFIG `benches/crossings.toml`, or `benches/crossings_drawn.toml` for the drawn bench. The combiner ran with `--samples 0`, which leaves out the mismatch row. The benches and circuits were those of commit 763a992, except the runs marked (r), which were made again after the line, pfd and comparator benches were mended (commit 09ed301, the same circuits). "Extraction" means the drawn line_combiner, as its line view in the decks that measure the line, with the other blocks as schematics, as in the README.

## Results

| Row | Limit | slow_cold | fast_hot_low | slow_passives | fast_passives | Bench, source |
|---|---|---|---|---|---|---|
| lowest reference in the window (MHz) | ≤ 760 | 452.3 (r) | 512.3 | 463.7 | 489.7 | line, extraction |
| highest reference in the window (MHz) | ≥ 840 | 1043.5 (r) | 1278.2 | 1122.4 | 1191.5 | line, extraction |
| overlap of adjacent bands | ≥ 0.333 | **0.297** (r, 1) | 0.519 | 0.440 | 0.467 | line, extraction |
| tuning within a band (%) | ≤ 30 | 18.3 (r) | 22.4 | 19.8 | 21.2 | line, extraction |
| vctrl-to-delay bandwidth (MHz) | ≥ 60 | 81.5 (r) | 109.2 | 94.3 | 95.6 | line, extraction |
| band and vctrl of lock at 800 MHz | | 5, 0.546 V (r) | 3, 0.539 V | 4, 0.577 V | 3, 0.631 V | line, extraction |
| PFD reset loop at 840 MHz (ns) | < 0.6 | 0.519 (r) | 0.336 | 0.301 | 0.458 | pfd, schematic |
| lock window edges, early and late (ps) | 30 to 100 | 85, 95 (r) | 47, 49 | 45, 49 | 75, 81 | pfd, schematic |
| wrong-sign net charge | 0 | 0 (r) | 0 | 0 | 0 | pfd, schematic |
| UP and DN mismatch (%) | ≤ 1 | 0.047 (r) | 0.556 | 0.235 | 0.087 | pfd, schematic |
| pump headroom above saturation (mV) | ≥ 20 | 228.7 (r) | 40.6 | 212.1 | 182.4 | pfd, schematic |
| monitor division ratio at 4 GHz | 31.99 to 32.01 | 31.9993 | 31.9993 | 31.9994 | 31.9992 | divider, schematic |
| comparator trips at −40 and 125 °C | 2 and 2 | 2, 2 | 2, 2 | 2, 2 | 2, 2 (r) | comparator, schematic |
| drawn block: 3.2 GHz duty at its own lock point (%) | 45 to 55 | 47.16 | 47.60 | 47.31 | 47.79 | drawn, extraction |
| loop bandwidth at the lock points of 760, 800, 840 MHz (MHz) | 8 to 20 | 8.12 to 9.13 | 15.79 to 17.26 | 10.91 to 12.17 | 13.84 to 15.47 | fit, extraction |
| loop bandwidth over vwlo, vmid, vwhi of the bands in use (MHz) | 8 to 20 | **5.12** to 9.26 | 8.84 to 17.09 | **6.61** to 12.56 | 9.89 to 16.05 | fit, extraction (3) |
| output in 1x, 2x, 4x at 800 MHz (GHz) | ±0.5 % | 0.800, 1.600, 3.200 | 0.800, 1.600, 3.201 | 0.800, 1.600, 3.201 | 0.800, 1.600, 3.201 | combiner, extraction |
| 3.2 GHz duty without mismatch, T − 8 ps to T + 8 ps (%) | | 46.57 | 47.05 | 46.82 | 47.09 | combiner, extraction |
| 0.8 GHz duty without mismatch (%) | | 50.99 | 50.97 | 50.98 | 50.97 | combiner, extraction |
| phase error the loop starts from (ps) | ≥ 100 | no figure (4) | 125.6 | 124.3 | 124.9 | loop, settling run |
| reference cycles in lock at the end (±20 ps) | ≥ 20 | no figure (4) | 35 | 25 | 45 | loop, settling run |
| 4x edges in ten transistor cycles | 40 | no figure (4) | 40 | 40 | 40 | loop, transistor cycles |
| sign of the correction | 1 | no figure (4) | 1 | 1 | 1 | loop, transistor cycles |
| static phase error, fitted e_s (ps) | ≤ 20 | no figure (4) | 1.42 | 3.98 | 4.24 | loop, transistor cycles |
| 3.2 GHz deterministic jitter (ps pp) | ≤ 25 | no figure (4) | 7.45 | 6.47 | 7.90 | loop, transistor cycles |
| power in 4x mode, monitor included (mW) | ≤ 60 at tt | no figure (4) | 51.04 | 48.14 | 52.79 | loop, transistor cycles |
| model against transistors, correction a cycle (%) | ≤ 20 | no figure (4) | 0.02 | **20.29** | **47.96** | loop, transistor cycles and model (5) |
| lock flag after reset release, worst of 760, 800, 840 MHz (µs) | ≤ 5 | 2.25 (r) | 2.271 | 2.250 | 2.250 | model |
| lock flag falls through the −40 to 125 °C ramp and back | 0 | 0 (r) | 0 | 0 | 0 | model |
| phase error through the ramp (ps) | ≤ 40 | 2.4 (r) | 1.5 | 4.2 | 3.2 | model |
| monitor count in 1x, 2x, 4x | 64, 128, 256 ± 1 | 64, 128, 256 (r) | 64, 128, 256 | 64, 128, 256 | 64, 128, 256 | model |
| monitor flag: every mode clean, stuck tap, dead output | 0, 1, 1 | 0, 1, 1 (r) | 0, 1, 1 | 0, 1, 1 | 0, 1, 1 | model |
| 1.4 GHz reference: cal_fail, lock | 1, 0 | 1, 0 (r) | 1, 0 | 1, 0 | 1, 0 | model |

Figures in bold miss their limit. "No figure" is a run that stopped, which counts as a failing result.

1. Band 0 passes its own 615 MHz reference only above 0.224 V of vctrl at this crossing, below vwlo at 0.460 V. The line bench first stopped on that gap; it now measures each band from its floor and stops only on a gap inside the window (doc/notes/crossings-line-slow-cold.md). Bands 0 and 1 then overlap by 0.297 of the narrower band, against 0.3333: band 0 spans 2210.8 to 1841.3 ps over the window and band 1 1940.7 to 1606.0 ps.
2. In the first runs ngspice found no operating point in the pfd bench's bias deck (band 7 at vwhi), which the model bench runs too, and in the comparator deck at −40 °C. The pfd decks now run again with smaller node shunts when the operating point is lost, and the comparator deck sets the bias nodes of ireference (doc/notes/crossings-operating-point.md).
3. The miss that is listed at ss, at two more corners (doc/notes/crossings-fit-bandwidth.md).
4. The settling run locked (125.3 ps at the start, 35 cycles in lock), but the ten transistor cycles held their error for four cycles, and the bench found no geometric fit of them and stopped (doc/notes/crossings-loop.md).
5. The lag of the transistor cycles that is listed at ss, at both passive crossings (doc/notes/crossings-loop.md).

Every other row holds at every crossing. The least margins are the late window edge at slow_cold (95 ps against 100), the lock-point bandwidth at slow_cold (8.12 MHz at 760 MHz) and the drawn block's lock point at fast_hot_low, band 4 at 0.396 V against vwlo of 0.379 V.

## Run time

CPU seconds (user and system time of `signoff sim`) of each run, on a machine shared with other runs:

| Bench | slow_cold | fast_hot_low | slow_passives | fast_passives |
|---|---|---|---|---|
| line | 47 (stopped), 123 (r) | 130 | 150 | 130 |
| pfd | 12 (stopped), 56 (r) | 43 | 30 | 34 |
| divider | 13 | 12 | 10 | 13 |
| comparator, both temperatures | 18 | 17 | 17 | 15 (−40 °C stopped), 13 (r) |
| drawn | 33 | 36 | 32 | 30 |
| fit | 87 | 59 | 130 | 198 |
| combiner, no mismatch | 64 | 57 | 55 | 55 |
| loop | 243 (stopped) | 305 | 283 | 282 |
| model | 167 (stopped), 412 (r) | 377 | 375 | 357 |

A complete set of the benches of `make crossings` took 5 to 7 CPU minutes a corner where every run finished.

## Not run

- The combiner's six mismatch samples, since the duty row is unmet and listed at every corner already.
- The logic benches, which have no corner, and the ripple and noise benches.
