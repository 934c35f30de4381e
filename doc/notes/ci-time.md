# CI time over 200 CPU minutes

CI may take 200 CPU minutes, so that a machine of two cores finishes it within 120 minutes. The whole CI runs since the line and combiner were drawn, each `bash .ci/run` on a clean clone on eight cores:

| commit | CPU minutes | wall minutes | what changed |
|---|---|---|---|
| b6eb1c0 | 229 | 49.5 | every line deck on the whole extracted block |
| 697e45a | 241 | 45.2 | line decks on the line view, loop bias and state runs without failed tries, settling run 130 ns |
| 65bc569 | 213 | 40.0 | transistor cycles at 3 ps, combiner search from the extraction's new lock points |
| b3de0a1 | 190 | 59.8 | the same code, signed off with at most four benches at once |

Cause: every deck that holds the line carried the extracted combiner switching at 3.2 GHz (doc/notes/line_combiner-line-view.md), and on the day of the last two runs the machine ran the same decks about a third slower than on the day of the first: the ten transistor cycles at tt took 403 to 416 CPU s in the run of 697e45a against 302 to 322 s in the run of b6eb1c0, on the same netlist and step.

Fixes so far: the line view, the bias and state runs, the cycle step (doc/notes/loop-cycle-step.md) and the combiner's starts. Tried and dropped: the settling run at 6 and 8 ps and a line state ramp of 0.2 us (same note), and the combiner's final runs at 20 ps, which stopped on a time step too small in a pulse gate HBT at 3.8 ns.

Load: CPU seconds grow when the eight cores are all busy. Eight copies of the combiner's 4x deck of the run of 65bc569 at tt, run side by side, took 16.1 to 18.0 CPU s each, four copies 14.5 to 17.3 s, two 14.4 and 15.4 s, and one alone 13.1 s. The same run on two cores would so spend about a seventh less CPU than on eight.

Fix: `.ci/run` signs off with at most four benches at once. The run of b3de0a1, the same code, took 190 CPU minutes and 59.8 minutes of wall time, with every figure equal to the run of 65bc569.

Open: the wall time is twice the 30 minutes that CI aims at, and 190 leaves little margin. The largest benches are the combiner (45.3 minutes over 21 runs in the run of b3de0a1) and the loop (57.4). A final run of the combiner spends 5 of its 7.9 ns letting the line settle from a balanced start; starting the runs off lock from the lock run's state would shorten them.

Runs: `bash .ci/run` on a clean clone of each commit; the side-by-side copies were the 4x deck of that run's combiner folder at tt, rerun by hand with ngspice.
