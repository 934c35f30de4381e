# Step response of the model

The model's side of the loop's agreement row comes from `model::step_response` in benches/model.tcl. It runs
the loop of the behavioural model in one band, with no logic, as bench loop drives its transistor deck: the
band from sources, hold low and the detector enabled at a given time. The deck holds the Verilog-A line, the
converters of t0, t3 and t8, the detector with its samplers, the pump and the window comparator. vctrl starts
at a preset by .ic, and the reference runs at 800 MHz with 50.5 % duty. On request the reference period
changes at the first reference edge after the enable, for a frequency step.

| Argument | Meaning |
|---|---|
| dir | run folder, made if missing |
| code | band |
| vctrl | preset control voltage (V) |
| enable | time at which the detector enable rises (s) |
| stop | end of the run (s) |
| period_after | reference period after the step (s), none by default |
| points | steady delays of the band that the caller measured, as {vctrl delay} pairs, none by default |

It returns {time error} for each reference edge after the enable. The error is the rising t8 crossing less
the rising t0 crossing that measure::phase_error pairs with it, as loop::errors reads the transistor taps, so
a positive error is a late feedback edge. Any failed run or measure is a Tcl error.

## Characterisation

The run characterises only what it uses. The line card holds the one band at the corner's temperature, from
one ramp of line.tcl and the bias run of benches/fit.tcl (`fit::band_card`), with the replica pole taken at
the band's own preset. Given points, the card's delay table is fitted on them instead of on a ramp, over
their range only, and no ramp is run. Bench loop passes the lock band held at its own reference with its tap
loads (doc/notes/loop-tenth-cycles.md). The pump gain, the vctrl node, the detector window and the reset loop come from the same
decks as in model::characterize. The procedure keeps the state of the line bench, so that a caller that has
measured bands of its own finds them unchanged. A second call with the same corner and band in the same
process reuses the card and the block figures, with the pole of the first call's preset, and only runs its
deck, so that bench loop can move the preset until the model starts at the transistor cycles' first error.

The model's other runs take 20 ps steps, at which the detector resolves phase to 20 ps only. A step of 10 ps
would then be lost in the quantisation, so this run takes steps of 0.5 ps. Twenty nanoseconds cost about two
CPU seconds. The whole call, with its characterisation, took about 110 CPU seconds at tt.

## Known answer at tt

We ran band 3, the lock band of bench loop at tt, with the detector enabled at 5.725 ns (4.5 cycles and the
100 ps rest of bench loop) and a stop at 20 ns. The fit is measure::step_fit from the fourth error on, the
latency that bench loop uses for the transistor cycles.

| Preset | Start error (ps) | Errors (ps) | 1 − a |
|---|---|---|---|
| 0.6239 V, the transistor line 10 ps long | 33.3 | 33.34 33.34 30.02 26.64 23.60 20.90 18.50 16.39 14.51 12.86 11.39 | 11.45 % |
| 0.6476 V, the model's line 10 ps long | 10.0 | 10.00 10.00 9.03 8.03 7.13 6.34 5.62 5.00 4.44 3.93 3.49 | 11.01 % |
| 0.6565 V, then the period 1.2375 ns | 14.1 | 14.07 14.07 12.73 11.37 10.10 8.99 8.00 7.12 6.34 5.63 5.03 4.48 | 11.19 % |

The preset of bench loop (0.6239 V) starts 33 ps long on the model's line, not 10 ps. The card's band 3 is
27 ps slower at vmid (1308 ps) than the curve that bench loop measures for its search (1281 ps), so the
model's lock point lies 21 mV higher (0.6565 V against 0.6352 V). A preset that starts 10 ps long on the
model's own curve gives the same correction a cycle within half a point.

The line model takes each tap from the present reference frequency, so a frequency step moves t8 at once by
the change of f · D (12.6 ps for this step), where the transistor line shows it over one line delay.

The runs were made with `model::step_response DIR 3 0.6476 5.725e-9 20e-9` (and the other presets) from a
script that sources benches/loop.tcl and then benches/model.tcl, with the SIGNOFF_ settings of a tt run of
bench model.

## Offset of the card against the whole deck

Bench loop starts the model side at the vctrl where its first phase error equals that of the transistor
cycles. In the runs `signoff sim signoff/titdll.toml loop --corner CORNER` that vctrl lay 24 mV (tt), 86 mV
(ss) and 37 mV (ff) from the cycles' own vctrl (0.6706 against 0.6466 V, 0.5376 against 0.6235 V, 0.6165
against 0.5794 V). Started at the cycles' own vctrl, the model's first errors were +10.9,
-66.1 and +32.7 ps against -11.2, -11.1 and -15.9 ps of the transistor cycles: at one vctrl the card's line
is about 22, 55 and 49 ps off the whole deck's line, 2 to 4 % of the period. The card is fitted to the line bench's ramps (50 % duty, 20 ps
edges, combiner and converter dummies on the taps), the deck carries the loop's reference (50.5 %, 40 ps) and
the real combiner, and doc/notes/loop-split.md already saw 1.9 % between those two references in one band.
The agreement row compares 1 - a, the loop's gain, which this offset moves only through the slope of the
curve at the other vctrl; the offset itself is not yet traced to its cause.


Bench loop now starts the model from the vctrl of its cycles from a tenth of a period, with a card fitted on
the lock band held at the loop's own reference and tap loads, and fails when the two first errors lie more
than 5 % apart. In its runs at tt, ss and ff they lay 2.0, 1.97 and 1.99 % apart. It also enables the model a
quarter period before the fourth reference edge, not half a period, because the transistor deck's detector
first compares one edge after that (doc/notes/loop-first-cycles.md).
