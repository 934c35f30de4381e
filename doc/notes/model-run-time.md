# Run time of the model bench

Bench model took 23.1 CPU minutes at tt (`signoff sim signoff/titdll.toml model --corner tt`, 1384 s of user
and system time, measured with /usr/bin/time on a shared machine). The ramp alone took 631 s and the line card
427 s. We cut each run to what its rows need, measured only the bands that the runs can visit, and took the
detector's resolution from the line model itself instead of from fixed 20 ps steps. The bench now takes 10.7
CPU minutes at tt.

| Part | Before (s) | After (s) | What changed |
|---|---|---|---|
| line card | 427 | 235 | 8 ramps instead of 14, chosen by the runs' band searches |
| pump and detector | 79 | 75 | unchanged |
| logic build | 15 | 15 | unchanged |
| cold starts | 48 | 12 | bounded steps, no monitor path |
| monitor runs | 178 | 175 | logic outputs printed from their events |
| ramp | 631 | 120 | bounded steps, no monitor path, taps t0, t3 and t8 only |
| out-of-range run | 24 | 6 | bounded steps, no monitor path |
| whole bench, CPU | 1384 | 643 | |

The parts are wall times of a single thread, from the bench's notes and its file times. The machine was
shared with other runs throughout, so they vary by about 10 % from run to run.

## Bounded time steps

A converter's adc bridge times a tap's crossing to the first time point after it, so with fixed 20 ps steps
the detector resolved phase to 20 ps, and the ramp's figure added 20 ps to the largest error it saw. The
line model now ends each time step at most `resolution` (0.5 ps) after the next rising crossing of t0 and t8
($bound_step in model/line.va), and the simulator takes steps of up to 200 ps between crossings. The loop's
runs take about 14 accepted time points a period instead of 62, and the detector times the crossings that it
compares to 0.5 ps. The ramp's figure adds 0.5 ps instead of 20 ps.

ngspice rejects a time point where the bound falls below 0.9 of the step just taken, so a bound on every
crossing costs more than it saves where crossings lie closer than the longest step. A monitor run with all
eight taps bounded and 100 ps steps rejected 300 000 of 1.1 million time points and ran slower than with fixed
steps. The monitor runs, in which the combiner times both crossings of every tap, therefore keep fixed 40 ps
steps. Their clean counts are the same as before, and the stuck-tap counts move by one or two (138 against
139, for example), with all 32 flagged.

## Parts of each deck

The cold starts, the ramp and the out-of-range run leave out the combiner, its forces and the dividers, and
the line computes only t0, t3 and t8 (tap_mask). The out-of-range run keeps the register bus to read STATUS.
The ramp alone has the phase error probe. The lock flag, the band code and the read data are printed from
their events with eprint, since a bridge to an analog probe is evaluated at every iteration.

## Line card

The card measures a band at a temperature only where a run can visit it. The band search of the logic is
emulated on the measured curves, following both ways where the delay at vmid is within 1 % of the period,
and a lock point within 30 mV of a window edge brings in the neighbour that drift tracking would step to.
Every run searches at the corner's temperature. The ramp run then cools the locked loop to −40 °C at four
times the ramp's rate before the ramp starts, and the ramp passes every temperature, so its bands are measured
at all three. A ramp that locked at −40 °C would need its search bands at −40 °C too (three ramps at tt
instead of one). Every other band is filled from its nearest measured neighbour by the delay law, and every
run checks that it visited measured bands only, so a filled band can never set a figure.

At tt the card holds bands 2 to 7 at 27 °C and band 3 at −40 and 125 °C. The cold starts visit 4, 2, 3 and
2 at 760 MHz, 4, 2 and 3 at 800 MHz and 4, 6, 5 and 4 at 840 MHz, the out-of-range run 4, 6 and 7, and the
ramp stays in band 3. With the 20 ps steps the search at 840 MHz had taken 4, 2 and 3, because band 4 is only
0.5 % slower than the period at vmid and the detector could not resolve it.

## Figures

Each corner ran once with the final bench (`signoff sim signoff/titdll.toml model --corner CORNER`), one
thread, on the shared machine. Before the change the bench gave at tt the same counts and flags, the same
lock times at 760 and 800 MHz, 2.064 µs at 840 MHz, where its search ended in band 3 and not 4, and a ramp
error of 24.9 ps (4.9 ps seen plus the 20 ps step).

| Figure | tt | ss | ff |
|---|---|---|---|
| CPU minutes (user and system) | 10.7 | 9.9 | 12.4 |
| ramps of the line card | 8 | 6 | 8 |
| lock_us at 760, 800, 840 MHz | 2.282, 2.137, 2.054 | 2.250, 2.137, 2.035 | 2.282, 2.157, 2.064 |
| count_1x, count_2x, count_4x | 64, 128, 256 | 64, 128, 256 | 64, 128, 256 |
| monitor_flag, dead_output_flag | 0, 1 | 0, 1 | 0, 1 |
| stuck taps flagged | 32 of 32 | 32 of 32 | 32 of 32 |
| ramp_lock_drops | 0 | 0 | 0 |
| ramp_error_ps (seen plus 0.5 ps) | 2.9 | 3.7 | 4.3 |
| band of the ramp | 3 | 5 | 2 |
| out_of_range_cal_fail, out_of_range_lock | 1, 0 | 1, 0 | 1, 0 |

At ff the card measures six bands at −40 °C, the corner's own temperature, where a line ramp takes about 40 s
against 25 s at 27 °C, and the bench stays above 12 minutes. Bands 6 and 7 are there only for the
out-of-range run, whose search finds them 18 % (band 7) and 26 % (band 6) slower than the period.
