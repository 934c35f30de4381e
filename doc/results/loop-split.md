# Loop bench results

Figures of bench loop, schematic with wire-load estimates, from one run at each corner
(`signoff sim signoff/titdll.toml loop --corner CORNER`), the three corners run side by side on a shared
machine. The settling run carries the behavioural line fitted at the corner and the logic in d_cosim, the
transistor cycles are the whole transistor deck, and the model side is the behavioural model of bench model
(doc/notes/loop-split.md).

| Figure | Run | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| lock_code / lock_vctrl (V) | band search at vmid, lock band curve | | 3 / 0.635 | 6 / 0.609 | 2 / 0.571 |
| logic_enable_ns | settling run, the logic's pfd_en | | 46.91 | 47.05 | 46.82 |
| start_error_ps | settling run | at least 100 | 125.9 | 125.6 | 125.7 |
| lock_cycles | settling run | at least 20 | 26 | 25 | 31 |
| logic_lock_end | settling run | | 0 | 0 | 0 |
| step_ps | transistor cycles | bench check, at least 6 in size | -14.0 | -11.28 | -18.15 |
| count_4x_edges | transistor cycles | 40 | 40 | 40 | 40 |
| correction_sign | transistor cycles | 1 | 1 | 1 | 1 |
| static_error_ps | transistor cycles | at most 20 | 1.77 | 1.11 | 2.48 |
| correction_pct | transistor cycles | | 13.32 | 11.02 | 15.71 |
| dj_pp_ps | transistor cycles | at most 25 | 10.01 | 9.66 | 14.01 |
| power_mw | transistor cycles | at most 60 at tt | 45.03 | 38.02 | 54.98 |
| model_correction_pct | model side | | 11.59 | 9.39 | 14.30 |
| step_agreement_pct | transistor cycles against the model side | at most 20 | 12.98 | 14.79 | 8.96 |
| CPU (min) | whole bench | | 20.5 | 22.0 | 20.4 |

The cycles start from the line 10 ps short on the lock band's curve, so their errors are negative and their
fitted static error is read from below. The first CI run started them from the line long and read 3.95, 4.30
and 5.05 ps from above (doc/notes/loop-step.md), on the blocks of that time.

The model side starts from the same vctrl, where the model's line card is not the transistor deck's line. Its
first errors were +10.9 ps at tt, -66.1 ps at ss and +32.7 ps at ff, against -11.2, -11.1 and -15.9 ps of the
transistor cycles, so the agreement compares the correction a cycle of two steps of different size and sign.

## Run time

CPU seconds of each run at tt, ss and ff, as the bench prints them:

| Run | tt | ss | ff |
|---|---|---|---|
| band search | 83 | 87 | 55 |
| lock band ramp | 37 | 36 | 35 |
| line state, bias and line fit | 76 | 104 | 35 |
| logic build | 14 | 13 | 13 |
| settling state and run | 348 | 332 | 358 |
| transistor cycles' state and output path state | 134 | 141 | 135 |
| ten transistor cycles | 395 | 427 | 428 |
| model side | 133 | 168 | 156 |

The machine ran other benches at the same time, so these times are high by an unknown share. The settling
run's tap loads of the converters now go behavioural with the line, as the bench meant them to. At ff this
cut the settling run from 446 to 331 CPU seconds with the same figures to the last digit.
