# Loop bench at the crossings

The loop bench ran once at each crossing with the extracted line_combiner and the other blocks as schematics:

`signoff sim benches/crossings.toml loop --corner CORNER --out build/crossings/CORNER/loop -j 1`

| Row | Limit | slow_cold | fast_hot_low | slow_passives | fast_passives |
|---|---|---|---|---|---|
| band and vctrl of lock at 800 MHz | | 5, 0.570 V | 2, 0.629 V | 4, 0.573 V | 3, 0.598 V |
| phase error the loop starts from (ps) | ≥ 100 | 125.3 (1) | 125.6 | 124.3 | 124.9 |
| reference cycles in lock at the end (±20 ps) | ≥ 20 | 35 (1) | 35 | 25 | 45 |
| 4x edges in ten transistor cycles | 40 | no figure | 40 | 40 | 40 |
| sign of the correction | 1 | no figure | 1 | 1 | 1 |
| static phase error, fitted e_s (ps) | ≤ 20 | no figure | 1.42 | 3.98 | 4.24 |
| 3.2 GHz deterministic jitter (ps pp) | ≤ 25 | no figure | 7.45 | 6.47 | 7.90 |
| power in 4x mode (mW) | ≤ 60 at tt | no figure | 51.04 | 48.14 | 52.79 |
| correction a cycle, transistors and model (%) | | no figure | 11.76, 11.77 | 8.56, 10.30 | 7.68, 11.37 |
| model against transistors, correction a cycle (%) | ≤ 20 | no figure | 0.02 | **20.29** | **47.96** |
| CPU (s) | | 243 | 305 | 283 | 282 |

(1) Printed before the bench stopped, so signoff does not count them.

The settling run locks at every crossing. Two things fail.

## slow_cold: no fit of the transistor cycles

The whole transistor deck starts with the line 10 ps short of lock. At slow_cold its phase errors after enable were, in ps:

−8.43, −8.73, −8.49, −8.48, −8.23, −7.48, −6.64, −5.82, −5.08, −4.42, −3.85

The error holds for four cycles before it turns, one more than at the other crossings and at tt (−9.23, −9.83, −9.82, −9.48, −8.48 in loop-cycle-step.md). The bench fits e_s + (e_0 − e_s) aⁿ from cycle 3, the detector's latency, and then from earlier cycles down to the first. No start from 3 down to 0 contracts, because the held cycles make the rest look like a straight line, so the bench stops with "no fit of the phase errors from cycle 3 down to 0" and every loop row has no figure.

We fitted the same errors with `measure::step_fit` from later starts, by hand:

| First cycle | e_s (ps) | a | Correction a cycle (%) |
|---|---|---|---|
| 4 | 6.33 | 0.941 | 5.9 |
| 5 | 2.08 | 0.908 | 9.2 |
| 6 | 0.77 | 0.888 | 11.2 |

The fit still moves with its start at the end of the ten cycles, so none of these stands as a figure of the loop.

## Passive crossings: model agreement

The model, started at the transistor cycles' first error, corrects from the first cycle. The transistors hold for three cycles and then correct more slowly than the model at both passive crossings. The agreement row compares the two corrections a cycle, so it reads 20.29 % with slow passives and 47.96 % with fast passives and slow HBTs. This is the lag that `signoff/pending` lists for the model agreement at ss (24.99 %). It is largest with the slow npn13G2 and ss MOS (47.96 % at fast_passives, 24.99 % at ss) and smallest with the fast ones at 125 °C (0.02 % at fast_hot_low), and slow_cold, with the longest hold, has no figure.

## Status

No bench, model or circuit was changed. The slow_cold rows and the two agreement misses are listed in `signoff/pending`. A fit that finds the latency from the errors, or more transistor cycles, would give slow_cold a figure. The agreement needs the same fix as at ss.
