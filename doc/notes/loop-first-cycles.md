# First cycles of the transistor loop

The transistor cycles hold, or move away, for two or three cycles before they correct, where the model used to
correct from its first cycle. At ss the cycles from 10 ps read −11.80, −12.41, −12.26, −11.97 ps and the
model −11.66, −11.08, −10.32, −9.56 ps in the CI run named in README.md. We looked at three causes: the
detector's first edge after enable, the line's start state, and a line model that applies vctrl to the whole
line at once while a real edge crosses the stages over a period.

## Detector's first edge

The transistor deck's enable rises at the fourth rising reference edge and is retimed on the falling edge,
so the detector first compares at the fifth edge, cycle 1. The model was enabled half a period before the
fourth edge, just before the falling edge that retimes it, and so compared at cycle 0. In the cycles from
10 ps at tt vctrl stays within 0.01 mV of its preset until 6.9 ns, and the first pump charge follows the
reference edge at 6.49 ns, which is cycle 1.

The model's side was wrong, and it is now enabled a quarter period before the fourth edge, so that both
detectors compare first at cycle 1.

## Line's start state

We ran the cycles' decks with the detector's enable held low (open loop), from the same state:

| Cycle | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 10 |
|---|---|---|---|---|---|---|---|---|
| 10 ps, open loop (ps) | −9.22 | −9.83 | −9.79 | −9.69 | −9.62 | −9.57 | −9.51 | −9.36 |
| 10 ps, closed (ps) | −9.23 | −9.81 | −9.81 | −9.47 | −8.48 | −7.30 | −6.15 | −2.97 |
| tenth, open loop (ps) | 146.50 | 144.91 | 145.26 | 148.90 | 149.82 | 150.21 | 150.50 | 150.99 |
| tenth, closed (ps) | 146.50 | 144.92 | 144.89 | 143.57 | 136.74 | 130.74 | 125.18 | 101.71 |

The line starts from the state run's rest, with the reference at its common mode, and its fourth edge is
still settling. The move of −0.61 ps at cycle 1 from 10 ps, and at the start of the tenth of a period the
lengthening of 4.5 ps over six cycles, are the line's own. Set against the open loop, the correction first
shows at cycle 3 (+0.22 ps from 10 ps, −5.33 ps from the tenth of a period), two cycles after the first
compare. At ss the cycles from a tenth of a period read 134.44, 131.24, 132.41, 132.60 and 126.83 ps, a move
of −3.2 ps and +1.2 ps before the first correction at cycle 4, and the model, enabled as now, holds one cycle
and corrects from cycle 2 (137.09, 137.04, 133.44 ps). We have not mended this side: enabling the detector
six cycles later would cost six more cycles of the whole deck in each set, and the drift is small against a
step of 125 ps.

## Response of the line to vctrl

Against the open loop, the error of the cycles from 10 ps follows the vctrl of two edges earlier with one
gain, 0.835 to 0.88 ns/V from cycle 4 to 10: vctrl at an edge has moved by the charges of the compares before
it, the fb edge of the next cycle leaves t0 at that edge, and the delay that it sees lags vctrl by the
replica amplifier's pole and by its own flight through eight stages. The model applies its lagged vctrl to
the whole line at the time of each t8 crossing, so its error follows the vctrl of the edge before.

We tried to give the model the same response, in copies of the step deck run from a scratch script on the
folder of the tt run (the card fitted on that run's lock band ramp, as the bench did before it took held
points, vctrl 0.6406 V, errors in ps):

| Attempt | Errors, cycles 0 to 6 and 10 | 1 − a |
|---|---|---|
| 1: enable a quarter period before the fourth edge (kept) | −10.53 −10.53 −9.96 −9.23 −8.51 −7.83 −7.20 −5.16 | 7.65 % |
| 2: converter delay of 264 ps, the c2c's at tt, for 30 ps | −10.53 −10.53 −10.02 −9.31 −8.59 −7.90 −7.25 −5.17 | 7.62 % |
| 3: a first-order lag of T/2 between vctrl and the line model, for the flight | −10.53 −10.53 −10.26 −9.65 −8.93 −8.20 −7.50 −5.24 | 6.55 % |
| 4: replica pole of 95.7 MHz, the line bench's least, for 159 MHz | −10.53 −10.53 −10.17 −9.58 −8.90 −8.20 −7.53 −5.28 | 5.52 % |
| transistor cycles | −9.23 −9.81 −9.81 −9.47 −8.48 −7.30 −6.15 −2.97 | 8.97 % |

Attempt 1 makes both sides hold at cycle 1. The converter delay moves nothing. A longer lag makes the model
hold a second cycle as the transistors do, but it corrects more slowly after that, where the transistors
correct faster, so its 1 − a moves away from theirs. The transistors' faster late cycles fit their
pump, which moves vctrl by 0.131 to 0.142 mV for each ps of error at the lock point, about 1.3 times ibp,
where the model's pump carries 1.110 times ibp (doc/notes/loop-tenth-cycles.md). Attempts 3 and 4 would also
need model/line.va or its card to change for every run of the model, so they stay out of the bench.

The step from a tenth of a period now carries a lag of this kind in the model's line alone: the card's flight
parameter, 0 in every other run of the model, makes the delay follow the lagged vctrl half a flight later.
Its pump takes its gain from a pump run at the step's start (doc/notes/loop-tenth-cycles.md).

Runs: `signoff sim signoff/titdll.toml loop --corner tt` for the closed cycles; the open-loop decks were the
bench's cycles.sp and tenth.sp with `ven en 0 0`, run by hand with ngspice; the model attempts called
model::step_response from a scratch script with the settings of that run, with model::converter_delay, the
card's pole or the step deck changed.
