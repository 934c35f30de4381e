# Loop bench results

Figures of bench loop, schematic with wire-load estimates, from the whole CI run named in README.md (clean
clone of commit f6204dc; one corner alone with `signoff sim signoff/titdll.toml loop --corner CORNER`). The
settling run carries the behavioural line fitted at the corner and the logic in d_cosim, the transistor
cycles are the whole transistor deck, and the model side is the behavioural model of bench model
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
| model_start_ps | model side, at the cycles' first error | | -11.32 | -10.90 | -16.26 |
| model_correction_pct | model side | | 11.16 | 9.82 | 13.63 |
| step_agreement_pct | transistor cycles against the model side | at most 20 | 16.2 | 10.87 | 13.25 |
| CPU (min) | whole bench, from its run folder's file times | | 20.1 | 21.2 | 19.6 |

The cycles start from the line 10 ps short on the lock band's curve, so their errors are negative and their
fitted static error is read from below. The first CI run started them from the line long and read 3.95, 4.30
and 5.05 ps from above (doc/notes/loop-step.md), on the blocks of that time.

The model side starts from the vctrl at which its first error lies within 1 ps of the transistor cycles'
first error. Started at the cycles' own vctrl in an earlier run, its first errors were +10.9 ps at tt, -66.1 ps
at ss and +32.7 ps at ff against -11.2, -11.1 and -15.9 ps of the transistor cycles, and the agreement read
12.98, 14.79 and 8.96 % on steps of other sizes and signs (doc/notes/model-step-response.md).

## Run time

CPU seconds of each run at tt, ss and ff, as the bench prints them in the same CI run:

| Run | tt | ss | ff |
|---|---|---|---|
| band search | 80 | 80 | 56 |
| lock band ramp | 35 | 34 | 36 |
| line state, bias and line fit | 75 | 87 | 28 |
| logic build | 10 | 10 | 13 |
| settling state and run | 323 | 319 | 326 |
| transistor cycles' state and output path state | 147 | 152 | 141 |
| ten transistor cycles | 394 | 390 | 419 |
| model side | 132 | 191 | 152 |

All eight cores ran benches at the same time. The settling run's tap loads of the converters go behavioural
with the line, as the bench meant them to; at ff this cut the settling run from 446 to 331 CPU seconds with
the same figures to the last digit, in runs before the CI run.
