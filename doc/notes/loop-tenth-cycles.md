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

## Pump gain of the step

The model bench's pump carries pump_gain times ibp, with pump_gain the mean of the nine DC points of the pfd
deck's pump run (three biases at vwlo, vmid and vwhi). In the step the transistor pump delivers less than
that. A pulse of 125 ps every period charges vctrl by about 0.85 to 0.93 times ibp for each ps of error, and
its first pulse after enable differs from the rest. The model side therefore takes its own gain from a run
of the transistor converters, detector and pump (the pfd bench's deck, model::step_pump_gain) at the loop's
reference. fb is a tenth of a period off at every edge, on the side of the start, hold stays low, vctrl
starts at the step's preset and ibias is the lock band's ibp there, from the loop's bias run. The enable rises
at a rising reference edge as in the loop's decks. The gain is the mean charge of the ten compares after that
edge, on the vctrl node capacitance that the model's pump drives, against ibias times 125 ps.

| Corner | ibias (µA) | vctrl moved by the ten compares (mV) | gain of the step | DC mean (range of the nine points) |
|---|---|---|---|---|
| tt | 124.8 | 13.20 8.78 8.99 9.01 8.98 8.97 8.99 9.05 9.12 9.18 | 0.933 | 1.110 (1.005 to 1.249) |
| ss | 178.9 | 2.34 12.46 12.45 12.37 12.37 12.43 12.55 12.68 12.83 12.97 | 0.874 | 1.038 (0.944 to 1.162) |
| ff | 97.5 | 7.75 7.47 7.48 7.38 7.29 7.24 7.21 7.20 7.20 7.18 | 0.846 | 1.201 (1.075 to 1.374) |

The transistor cycles themselves, read 0.3 period before each reference edge in tenth.dat, moved vctrl by
14.05, 10.41, 10.10, 9.00 and 8.19 mV in their first five compares at tt, with errors falling from 145 to
131 ps, where the model with the DC mean gain moved it by 13.4 to 12.4 mV. The first compare is the one that
the block run gives least well. At ss its first compare moves vctrl by 2.3 mV, where the cycles' first compare moved it
by 20.7 mV, because the enable falls at another phase of the retiming edge in the two decks. It is one of ten
in the mean.

The DC mean stays for the model bench's own runs (lock time, ramp, monitor), whose rows do not change.

## Line's answer along the flight

The held run's steps show how the line answers vctrl. At tt the flight that leaves t0 0.13 period after the
step from 0.400 to 0.467 V is 15 ps shorter than before it, and the next one 34 ps shorter, after which the line
relaxes to its held difference of 21.7 ps over four periods. With the replica pole of 154 MHz alone, a line
that applies its lagged vctrl to the whole flight at the t8 crossing, as model/line.va did, would have given
that first flight about 78 % of the answer of the next one. The transistor line gives it 15 of 34 ps, because
an edge meets the control of each stage as it passes, on average that of half a flight before it arrives.

model/line.va therefore has a parameter flight. With flight above 0 the delay follows the lagged vctrl through
a further first-order lag of flight times the present delay, while the pump bias still takes the lagged vctrl,
as linebias does. Its default of 0 leaves the line as it was, so the model bench's runs do not change. The
loop's step sets 0.5, which follows from eight equal stages and is not fitted to any run.

## Attempts

Each attempt kept the bench's transistor cycles and changed only the model side. Attempts 1 to 4 were replays
of the model side, block runs included, from a scratch script on the run folders of the earlier bench runs
(their figures are under "Earlier figures" below), with the bench's code of each attempt. The last row is the
bench as it now stands.

| Attempt | step_agreement_pct, tt, ss, ff | model_correction_pct, tt, ss, ff | step_sequence_difference_pct, tt, ss, ff |
|---|---|---|---|
| 0: DC mean gain (previous runs) | 45.7, 18.8, 78.0 | 7.00, 6.47, 9.53 | 11.9, 6.97, 19.4 |
| 1: gain of a pump run with the enable 0.7 period after a reference edge, from the first compare over a quarter of the largest | 13.7, 5.69, 9.60 | 5.46, 5.14, 5.87 | 4.13, 4.32, 3.67 |
| 2: enable at a rising reference edge, same rule | 14.0, 6.48, 9.82 | 5.48, 5.80, 5.88 | 4.22, 4.31, 3.67 |
| 3: the ten compares after the enable's edge, whatever their size | 14.0, 5.27, 9.82 | 5.48, 5.16, 5.88 | 4.22, 4.32, 3.67 |
| 4: attempt 3 and the line's flight of 0.5 | 12.0, 6.44, 8.29 | 5.38, 5.10, 5.80 | 3.08, 4.35, 3.72 |
| bench runs of attempt 4 | 11.97, 6.51, 8.35 | 5.38, 5.10, 5.80 | 3.08, 4.35, 3.70 |

Attempt 1 counted the ss run's short first compare and attempt 2 dropped it, so both rules depended on where
the enable fell. Attempt 3 counts the compares by position, as the loop's cycles do. The flight brings tt and
ff closer and ss a little further (the model's correction at ss goes from 5.16 to 5.10 % against 5.45 %), and
it reduces the tt model's lead in the first cycles (step_sequence_difference_pct from 4.22 to 3.08 %).

## Figures

The bench runs of attempt 4. The transistor cycles, the start points and the held points are those of the
runs before it.

| Figure | tt | ss | ff |
|---|---|---|---|
| lock band, lock vctrl, start vctrl (V) | 3, 0.6267, 0.4399 | 5, 0.6377, 0.4075 | 2, 0.5928, 0.4544 |
| tenth_margin_mv, to vwlo | 10.6 | 23.1 | −0.2 |
| tenth_cycle_errors_ps | 146.50 144.92 144.89 143.57 136.74 130.74 125.18 119.59 113.80 107.82 101.71 | 134.44 131.24 132.41 132.60 126.83 120.49 114.31 108.18 102.01 95.79 89.57 | 147.73 145.20 146.22 142.74 134.98 128.38 122.24 116.16 109.95 103.55 97.11 |
| model_errors_ps | 149.43 149.43 147.63 143.89 138.83 132.90 126.37 119.44 112.27 104.99 97.71 | 137.09 137.09 135.32 131.69 126.91 121.47 115.65 109.62 103.50 97.37 91.32 | 150.67 150.67 148.64 144.43 138.80 132.25 125.15 117.71 110.12 102.53 95.06 |
| model_ibias_ua | 124.81 | 178.89 | 97.47 |
| model_pump_gain | 0.9333 | 0.8740 | 0.8462 |
| model_start_difference_pct (at most 5) | 2.0 | 1.97 | 1.99 |
| tenth_correction_pct | 4.804 | 5.45 | 5.354 |
| model_correction_pct | 5.379 | 5.095 | 5.801 |
| step_agreement_pct (at most 20) | 11.97 | 6.509 | 8.352 |
| step_sequence_difference_pct | 3.079 | 4.352 | 3.701 |
| settle_correction_pct | 5.079 | 4.24 | 6.446 |
| correction_pct, cycles from 10 ps | 8.968 | 6.192 | 13.11 |

From a tenth of a period neither side settles geometrically, because the pump current and the line's gain
both change with vctrl across the step, and the geometric fit either fails or reads a static error of
hundreds of ps. The correction a cycle is therefore the mean contraction from cycle 3, the loop's latency, to
cycle 10: 1 − a with a = (e_10 / e_3)^(1/7). step_agreement_pct is the difference of the two corrections as a
share of the transistor cycles' own, and step_sequence_difference_pct the largest difference of the two error
sequences, cycle by cycle, as a share of the cycles' first error.

The agreement is met at every corner. The model still corrects a little faster than the transistors at tt and
ff. Its pump charges each compare alike, where the transistor pump's charge falls over the first compares
(14.05 to 8.19 mV at tt), and the transistor line's delay relaxes for a few periods after each move of vctrl
in the lower part of the window (0.40 to 0.53 V at tt), which the model's line does not do.

## Earlier figures, with the DC mean gain

| Figure | tt | ss | ff |
|---|---|---|---|
| model_errors_ps | 149.43 149.36 145.67 140.07 133.28 125.68 117.58 109.19 100.74 92.39 84.29 | 137.09 137.04 133.44 128.12 121.86 115.08 108.04 100.91 93.82 86.88 80.20 | 150.67 150.56 145.56 137.90 128.62 118.43 107.85 97.32 87.10 77.41 68.42 |
| model_correction_pct | 7.00 | 6.47 | 9.53 |
| step_agreement_pct (at most 20) | 45.7 | 18.8 | 78.0 |
| step_sequence_difference_pct | 11.9 | 6.97 | 19.4 |

With the DC mean gain the model corrected faster than the transistors at tt and ff. At the start of the step
the transistor deck's pump moved vctrl by the charge of about 1.0 times ibp for each ps of error:

| Corner | pump_gain of the model (range of the nine points) | vctrl per ps of error at the start, model (mV) | same, transistor deck (mV) | charge of the deck as a multiple of ibp |
|---|---|---|---|---|
| tt | 1.110 (1.005 to 1.249) | 0.090 | 0.081 | 1.00 |
| ss | 1.038 (0.944 to 1.162) | 0.110 | 0.110 | 1.04 |
| ff | 1.201 (1.075 to 1.374) | 0.083 | 0.069 | 0.99 |

At the lock point, in the cycles from 10 ps, the same deck's pump moves vctrl by 0.131 to 0.142 mV for each
ps at tt (about 1.3 times ibp) and 0.16 to 0.18 mV at ff, so its charge for a given ibp depends on the pulse
and on vctrl more than a single DC gain can follow.

We reran the model side from the tt and ff run folders with the pump gain set by hand to what the deck shows
at the start (a scratch script that calls model::step_response with the same held points, with pump_gain
replaced). That gain was read from the transistor cycles that the row compares with, so it was only a
diagnosis, and the bench never ran it:

| Corner | pump_gain | model_correction_pct | step_agreement_pct | step_sequence_difference_pct |
|---|---|---|---|---|
| tt | 1.110, as the bench ran | 7.03 | 46.3 | 12.0 |
| tt | 1.045 | 6.46 | 34.4 | 9.2 |
| tt | 1.00 | 6.07 | 26.2 | 7.2 |
| ff | 1.201, as the bench ran | 9.52 | 77.9 | 19.4 |
| ff | 0.99 | 7.27 | 35.8 | 9.7 |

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
| state run | 15 | 13 | 20 |
| ten cycles from a tenth of a period | 41 | 45 | 52 |
| held run | 14 | 14 | 16 |
| model side (card, pfd and pump decks, the step's pump run, one step run) | 35 | 51 | 42 |
| whole bench (user and system time) | 336 | 365 | 420 |

The step's pump run takes about 4 CPU s and the step run under 1 s. The runs before these changes took 28, 46
and 43 s for the model side and 307, 326 and 404 s for the whole bench.

Runs: `signoff sim signoff/titdll.toml loop --corner tt`, `--corner ss` and `--corner ff`. The held and
open-loop decks above were copies of the bench's own decks (ramp3.sp and tenth.sp) run by hand with ngspice,
with vctrl held or the detector's enable held low.
