# Measurement library

The benches take their figures from ngspice `wrdata` files through `benches/measure.tcl`. The library is plain Tcl in the namespace `measure`, so a bench sources it and needs no package. Every time is in seconds and every voltage in volts. A bench converts to ps, MHz or percent only when it prints a figure.

A deck writes its waveforms with `set wr_singlescale` and `set wr_vecnames`, so the file holds one line of vector names (time first) and then one row of numbers a time point. The reader takes only plain decimal numbers. A missing or empty file, a header with no rows, a row with too few or too many fields, and a field that is not a number (a `nan` of a failed run, a cut or damaged line) all raise an error with the file and line, so a bench stops instead of printing a figure from a broken run.

## Procedures

| Procedure | Returns |
|---|---|
| `read_wrdata path` | dict of column name to list of values |
| `column data name` | one column, with an error that lists the columns when the name is wrong |
| `crossings times values level direction` | linearly interpolated crossing times, direction `rise`, `fall` or `both` |
| `diff_crossings times vp vn direction` | crossings of vp − vn through 0 |
| `between edges start stop` | the edges inside the window, ends included |
| `phase_error ref_edges fb_edges` | list of `{t_ref error}`, error = t_fb − t_ref |
| `error_values errors` | the errors alone, from pairs or plain values |
| `settle errors limit` | number of trailing errors with magnitude at most limit |
| `static_error errors count` | signed mean of the last count errors |
| `dj_pp edges` | peak-to-peak residual against the least-squares grid t0 + k·P |
| `frequency edges` | (n − 1) over the time from the first to the last edge |
| `duty rises falls` | high time over period for each pair of consecutive rises, as a fraction |
| `duty_worst rises falls` | the cycle farthest from 50 %, in percent (44 and 57 give 57) |

## Conventions

- A sample exactly on the level counts as high, so a waveform that rests on the level gives one crossing.
- Phase error is positive when the feedback edge is late, which means the line is too slow and the pump must raise vctrl. Each reference edge is paired with its nearest feedback edge, and the pair is kept only when the two lie within half a mean reference period. A reference edge with no feedback edge that close is skipped, and the call fails when no pair is left.
- `settle` and `static_error` accept the pairs of `phase_error` directly. `static_error` keeps the sign, and the bench prints its magnitude.
- `dj_pp` assumes one edge a cycle with none missing. Pass it rising edges only, and cut the settling part off with `between` first.
- `duty` needs exactly one fall between two rises and fails on a missing or doubled edge or an edge list out of order. Falls before the first rise and after the last one belong to no whole cycle and are ignored. On a tie `duty_worst` keeps the earlier cycle.
- Every division is done in floating point, so integer edge lists give the right answer.

## Tests

`tests/measure.test` holds the known-answer tests. The waveforms that it reads are in `tests/cases/wrdata` and are written by `tests/cases/make_wrdata.tcl`, and a test checks that the generator still gives the committed files. `tclsh tests/all.tcl` runs every test file in its own tclsh and ends with a line such as `101 passed, 0 failed`.

A file of 100 000 rows and 10 columns reads in about 1.3 s on this machine.
