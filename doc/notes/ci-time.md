# CI time

CI may take 200 CPU minutes, so that a machine of two cores finishes it within 120 minutes. The whole CI runs since the line and combiner were drawn, each `bash .ci/run` on a clean clone on eight cores:

| commit | CPU minutes | wall minutes | what changed |
|---|---|---|---|
| b6eb1c0 | 229 | 49.5 | every line deck on the whole extracted block |
| 697e45a | 241 | 45.2 | line decks on the line view, loop bias and state runs without failed tries, settling run 130 ns |
| 65bc569 | 213 | 40.0 | transistor cycles at 3 ps, combiner search from the extraction's new lock points |
| b3de0a1 | 190 | 59.8 | the same code, signed off with at most four benches at once |
| f9fd606 | 86.8 | 25.6 | flow, noise and ripple benches, tenth-period cycles, combiner search on the 4x deck |
| 65caea4 | 89.2 | 25.9 | the model's step pump gain and line flight, crossing mends of the pfd, comparator and line benches |
| 37b1d5a | 84.5 | 24.5 | loop, fit and noise benches pick the band by the logic's rule |
| b34e77c | 174.0 | 49.3 | the code of 37b1d5a with the time-outs below; every bench took about twice its wall minutes of 37b1d5a |
| 639df7d | 179.7 | 53.7 | the closed-loop bandwidth bench, 33.9 CPU minutes at one reference a corner |

Cause: every deck that holds the line carried the extracted combiner switching at 3.2 GHz (doc/notes/line_combiner-line-view.md), and on the day of the last two runs the machine ran the same decks about a third slower than on the day of the first: the ten transistor cycles at tt took 403 to 416 CPU s in the run of 697e45a against 302 to 322 s in the run of b6eb1c0, on the same netlist and step.

Fixes so far: the line view, the bias and state runs, the cycle step (doc/notes/loop-cycle-step.md) and the combiner's starts. Tried and dropped: the settling run at 6 and 8 ps and a line state ramp of 0.2 us (same note), and the combiner's final runs at 20 ps, which stopped on a time step too small in a pulse gate HBT at 3.8 ns.

Load: CPU seconds grow when the eight cores are all busy. Eight copies of the combiner's 4x deck of the run of 65bc569 at tt, run side by side, took 16.1 to 18.0 CPU s each, four copies 14.5 to 17.3 s, two 14.4 and 15.4 s, and one alone 13.1 s. The same run on two cores would so spend about a seventh less CPU than on eight.

Fix: `.ci/run` signs off with at most four benches at once. The run of b3de0a1, the same code, took 190 CPU minutes and 59.8 minutes of wall time, with every figure equal to the run of 65bc569.

The last two runs took less than half the CPU of the run of b3de0a1 although they hold more benches. Most of that is the machine: the loop bench of b3de0a1's code ran 391 CPU s at tt on the machine of these runs (`signoff sim signoff/titdll.toml loop --corner tt`), against 18.1 minutes in the CI run of b3de0a1. The combiner's search on its 4x deck saved about a quarter of that bench (doc/notes/combiner-bench-time.md). Starting the combiner's final runs from its lock run's state was tried and dropped, because under mismatch the line still drifts after 11.5 ns (doc/notes/combiner-chained-runs.md).

In the run of 37b1d5a the benches took the wall minutes that README.md lists, from the file times of each run; the three planted faults of titdll took 4.0 minutes. On a slower machine of the kind of b3de0a1's, the same run would take about 2.8 times the CPU, some 250 minutes, past the 200 allowed.

Runs: `bash .ci/run` on a clean clone of each commit; the side-by-side copies were the 4x deck of that run's combiner folder at tt, rerun by hand with ngspice.

## Bench time-outs on a smaller machine

The CI run of 0c6aeb5 on a machine of the project's kind took 148 CPU minutes in 44.8 minutes of wall time and ended SIGNOFF FAIL for titdll, where the run of 37b1d5a here ended SIGNOFF OPEN on the same benches. The part of its log that we have shows only the two listed rows failing, with the faults passing, and the same CPU spread over fewer and slower cores, 1.75 times the CPU of the run here. The benches' own time-outs (minutes) had been set near twice the time of one run on eight cores, 4 minutes for ripple and 7 for noise against 1.0 and 2.8 CPU minutes a run here, so a run on a core shared by two benches at that speed passes them. A time-out counts as a failed check, which is our reading of the FAIL.

Fix: every bench's time-out is now set for a machine 2.8 times slower than this one with two benches a core, about six times a run's CPU here, and never under 10 minutes (noise 40, ripple 20, flow 40, loop and model 80). A time-out is a guard against a run that hangs, not a gate on the design.

## Closed-loop bandwidth

Bench `bandwidth` runs the whole transistor deck at one reference a corner, two runs of 53 reference cycles
at 5 ps after a band search and a state run. One point took 11 to 15 CPU minutes in `make
bandwidth-references`, nine runs side by side on eight cores, which took 124 CPU minutes in all (18 minutes of
wall time). CI therefore runs the reference nearest the limit at each corner, about 40 CPU minutes, and the
nine points stay a make target with a recorded result (doc/results/bandwidth-references.md). The bench's
time-out is 80 minutes, as for loop and model.
