# Integer division in the crossing interpolation

The first version of `measure::crossings` interpolated with `($level - $v0) * ($t1 - $t0) / ($v1 - $v0)`. Tcl divides integers as integers, so a crossing between integer samples was truncated to the earlier sample.

The known-answer test `crossings-1.2` showed it. A falling edge from 2 at t = 4 to 0 at t = 5 through level 1 gave 4 instead of 4.5. Waveforms from ngspice are always floating point, so no bench result was affected, but a bench that builds its own edge list from integer picoseconds would have been.

We made every division in the library floating point (crossings, phase_error period, frequency and duty) and added tests with integer inputs for each (`crossings-1.2`, `phase-1.8`, `duty-1.9`, `frequency-1.3`).
