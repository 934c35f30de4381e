# Transistor cycles from a tenth of a period

The model's agreement row compares the loop's response to a step of 0.1 period. The ten transistor cycles
from 10 ps move vctrl by a few mV, so bench loop runs ten more cycles of the whole transistor deck with the
line a tenth of a period (125 ps) off the lock point on the lock band's curve, and the model from the same
vctrl. The cycles from 10 ps keep the count, sign, static error, DJ and power rows.

## Start point

The start lies on the side of the window centre, so that the run does not pass a comparator threshold. When
the lock point sits above vmid the line starts long (1.1 T on the curve), otherwise short (0.9 T). The bench
prints the margin to the nearer threshold as tenth_margin_mv, negative outside the window. At tt the lock
point is 0.627 V against a vmid of 0.600 V, so the start is 0.440 V, 11 mV inside vwlo. At ff the long side
spans just under 0.1 T (lock at 0.5928 V, start at 0.4544 V against vwlo at 0.4545 V). Neither the cycles
nor the model side carry the logic, so a start on the threshold steps no band, and the bench runs on with the
note. The settling run starts from the same 1.1 T with the logic.

The deck is the one of the cycles from 10 ps: its own state run at the start vctrl, the detector enabled at
the fourth reference edge, 3 ps steps. Its errors print as tenth_cycle_errors_ps.

## Model side

The model is model::step_response, the behavioural model of bench model without the logic, so no drift
tracking can step the band. It starts from the vctrl of the cycles, and the bench fails when its first error
lies more than 5 % from theirs (model_start_difference_pct).

The card's curve decides that first error. Fitted on the lock band's ramp at the loop's reference, the model
started at 125.9 ps where the transistor cycles started at 146.5 ps, 14.1 % apart. The ramp sweeps vctrl rail
to rail in 13 periods, and near the window edge part of the line's delay follows vctrl over several periods,
so the ramp reads short there. We held the line view deck at 0.4399 V for 30 periods and read 1401 to 1403 ps,
against 1375 ps on the ramp curve, and the whole deck without its detector settled at 150 to 151 ps of error.
Near the lock point the two agree (1279 ps held at 0.600 V against 1268 ps on the ramp).

The card is therefore fitted on the steady delay. One run of the line deck (loads and reference of the loop)
holds vctrl for 12 periods at each of five points from 40 mV below the lower of the start and lock vctrl to
40 mV above the higher, and takes the mean of the last four flights of each hold. At tt it read 1411.5, 1389.7,
1339.8, 1279.2 and 1220.0 ps at 0.400, 0.467, 0.533, 0.600 and 0.667 V, and the model then started at
149.4 ps, 2.0 % from the cycles.

## Figures

From a tenth of a period neither side settles geometrically, because the pump current and the line's gain
both change with vctrl across the step, and the geometric fit either fails or reads a static error of
hundreds of ps. The correction a cycle is therefore the mean contraction from cycle 3, the loop's latency, to
cycle 10: 1 − a with a = (e_10 / e_3)^(1/7). step_agreement_pct is the difference of the two corrections as a
share of the transistor cycles' own, and step_sequence_difference_pct the largest difference of the two error
sequences, cycle by cycle, as a share of the cycles' first error.

| Figure | tt | ss | ff |
|---|---|---|---|
| lock band, lock vctrl, start vctrl (V) | 3, 0.6267, 0.4399 | 5, 0.6377, 0.4075 | 2, 0.5928, 0.4544 |
| tenth_margin_mv, to vwlo | 11 | 23 | −0.2 |
| tenth_cycle_errors_ps | 146.50 144.92 144.89 143.57 136.74 130.74 125.18 119.59 113.80 107.82 101.71 | 134.44 131.24 132.41 132.60 126.83 120.49 114.31 108.18 102.01 95.79 89.57 | 147.73 145.20 146.22 142.74 134.98 128.38 122.24 116.16 109.95 103.55 97.11 |
| model_errors_ps | 149.43 149.36 145.67 140.07 133.28 125.68 117.58 109.19 100.74 92.39 84.29 | 137.09 137.04 133.44 128.12 121.86 115.08 108.04 100.91 93.82 86.88 80.20 | 150.67 150.56 145.56 137.90 128.62 118.43 107.85 97.32 87.10 77.41 68.42 |
| model_start_difference_pct (at most 5) | 2.0 | 1.97 | 1.99 |
| tenth_correction_pct | 4.80 | 5.45 | 5.35 |
| model_correction_pct | 7.00 | 6.47 | 9.53 |
| step_agreement_pct (at most 20) | 45.7 | 18.8 | 78.0 |
| step_sequence_difference_pct | 11.9 | 6.97 | 19.4 |
| settle_correction_pct | 5.08 | 4.24 | 6.45 |
| correction_pct, cycles from 10 ps | 8.97 | 6.19 | 13.11 |

The agreement is met at ss and missed at tt and ff, where the model corrects faster than the transistors. The
main cause is the model's pump gain. The model's pump carries pump_gain times ibp, with pump_gain the mean of
the nine DC points of the pfd deck's pump run (three biases at vwlo, vmid and vwhi). At the start of the step
the transistor deck's pump moves vctrl by the charge of about 1.0 times ibp for each ps of error:

| Corner | pump_gain of the model (range of the nine points) | vctrl per ps of error at the start, model (mV) | same, transistor deck (mV) | charge of the deck as a multiple of ibp |
|---|---|---|---|---|
| tt | 1.110 (1.005 to 1.249) | 0.090 | 0.081 | 1.00 |
| ss | 1.038 (0.944 to 1.162) | 0.110 | 0.110 | 1.04 |
| ff | 1.201 (1.075 to 1.374) | 0.083 | 0.069 | 0.99 |

At the lock point, in the cycles from 10 ps, the same deck's pump moves vctrl by 0.131 to 0.142 mV for each
ps at tt (about 1.3 times ibp) and 0.16 to 0.18 mV at ff, so its charge for a given ibp depends on the pulse
and on vctrl more than a single DC gain can follow.

We reran the model side from the tt and ff run folders with the pump gain set to what the deck shows at the
start (a scratch script that calls model::step_response with the same held points, with pump_gain replaced):

| Corner | pump_gain | model_correction_pct | step_agreement_pct | step_sequence_difference_pct |
|---|---|---|---|---|
| tt | 1.110, as the bench runs | 7.03 | 46.3 | 12.0 |
| tt | 1.045 | 6.46 | 34.4 | 9.2 |
| tt | 1.00 | 6.07 | 26.2 | 7.2 |
| ff | 1.201, as the bench runs | 9.52 | 77.9 | 19.4 |
| ff | 0.99 | 7.27 | 35.8 | 9.7 |

The pump gain accounts for about half of the difference. The rest is the transistor line's later answer to
vctrl (doc/notes/loop-first-cycles.md). The model answers a vctrl step one cycle sooner, so it reaches the
steeper part of the held curve first, and at tt its last cycles correct 8.1 to 8.4 ps against 5.8 to 6.2 ps.
Both line gains follow the held curve (about 0.7 ns/V over the cycles on either side).

The bench still runs the model with the pfd deck's mean gain, since a gain taken from the transistor cycles
themselves would fit the model to the run it is judged against. The next step is a pump gain that the model
takes from a block run of the detector and pump at a 0.1-period error, at the start's vctrl and ibias.

## Why the settling run corrects 4 to 5 % a cycle

The settling run corrects 5.08 % a cycle from 125.6 ps at tt and the cycles from 10 ps 8.97 %. The cycles from
a tenth of a period correct 4.80 %, so the settling run is right at tt, and the difference is the loop gain
at the two operating points:

- At tt the pump moves vctrl by 0.073 to 0.081 mV for each ps of error in the cycles from a tenth of a
  period, and by 0.075 to 0.086 mV in the settling run, which has the same transistor pump, against 0.131 to
  0.142 mV at the lock point in the cycles from 10 ps. ibp rises only from 125 to 160 µA between 0.44 and
  0.64 V (`bias.dat` of the bias run), so most of the difference lies in the pump's charge for a given ibp.
- The line's steady gain at tt is 0.33 ns/V from 0.40 to 0.47 V and 0.75 ns/V from 0.47 to 0.53 V, against
  0.89 ns/V from 0.60 to 0.67 V.

Both fall towards vwlo, so a loop started a tenth of a period long corrects about half as much a cycle as it
does at the lock point.

At ss and ff the settling run's pump moves vctrl by other amounts than the transistor deck's from the same
start: 0.080 to 0.081 mV for each ps of error against 0.102 to 0.110 mV at ss, and 0.071 to 0.086 mV against
0.062 to 0.069 mV at ff. Its correction therefore reads 4.24 % against 5.45 % at ss and 6.45 % against 5.35 %
at ff. The settling run's pump takes its bias from the behavioural line's ibp table, and we have not traced
the difference further.

## Run time

CPU seconds of the new parts, as the bench prints them, on a machine shared with other runs:

| Part | tt | ss | ff |
|---|---|---|---|
| state run | 12 | 12 | 19 |
| ten cycles from a tenth of a period | 38 | 35 | 51 |
| held run | 12 | 12 | 18 |
| model side (card, pfd and pump decks, one step run) | 28 | 46 | 43 |
| whole bench (user and system time) | 307 | 326 | 404 |

The model side no longer searches for its start, and no longer runs a ramp of its own. The same bench before
these changes took 391 CPU s at tt on the same machine, at a busier time (its cycles from 10 ps took 59 s,
against 36 s in the run above).

Runs: `signoff sim signoff/titdll.toml loop --corner tt`, `--corner ss` and `--corner ff`. The held and
open-loop decks above were copies of the bench's own decks (ramp3.sp and tenth.sp) run by hand with ngspice,
with vctrl held or the detector's enable held low.
