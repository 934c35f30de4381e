# Combiner bench run time

The combiner bench took 93.5 CPU minutes over its 21 runs in the whole CI run (nominal and six mismatch samples at tt, ss and ff), 3 to 7.6 minutes a run. It now takes 44.2 CPU minutes in three `signoff sim` runs of the corners on this machine. No circuit, time step, window or tolerance that a figure rests on was changed. Every figure is still read from fresh 4x, 2x and 1x runs of the same decks, from the same balanced start, at the same 10 ps step and in the same window from 5 ns on.

## Where the time went

We timed the parts of one run with the decks that the bench writes.

| Part | CPU time at tt |
|---|---|
| operating point of a 4x deck from the balanced start | 5.6 s |
| operating point of a 4x deck with the end state of the last run as a nodeset | 33.7 s |
| operating point of a 2x or 1x deck from the balanced start | fails after 11 to 22 s |
| 7.9 ns of the 4x deck at 10 ps | about 23 s |
| one run of the search deck (7.8 ns at 20 ps), operating point included | 10.1 s |

The bench tried the nodeset first in every run after the first one. With KLU and the shunts, ngspice 45 then never converges directly. Dynamic gmin stepping fails and true gmin stepping takes about 30 s, whether the nodeset is the end of a running transient or the operating point of the same deck at a nearby vctrl. Every final run after the first therefore spent more time on its operating point than on its transient. The search also started at band 5 and 0.65 V at every corner, so it took three or four runs, and the lock run was often repeated.

## Changes

- Each kind of deck (search, 4x, and 2x or 1x) first tries the convergence aid that served its last run, and the nodeset now comes after the shunts that can serve alone. The 4x and search decks begin from the balanced start. Without mismatch they never needed another aid at any corner. In every ss sample and in tt sample 3 one run fails in about 11 s on a NaN in the self-heating of an HBT and is served by rshunt=1e9, and the later runs of that deck start there. The 2x and 1x decks find no operating point from the balanced start, so they begin with the nodeset as before.
- The search starts from the lock point and line gain of the nominal run at the corner (tt band 5 at 0.4768 V, ss band 5 at 0.6994 V, ff band 2 at 0.5658 V). The nominal runs lock on the first search run and most samples on the second. The search still runs in full from there, moves bands and fails where no band reaches one period. In tt sample 2 it moved from band 5 to band 3 and found the same lock point as before.
- The 4x run at the lock point of the search is moved along the secant until it reads one period within 3 ps, and each offset run until it lands within 1.5 ps of T - 8 ps or T + 8 ps. Both fail after a few tries, where the bench used to take one correction and not check it. The long run takes the secant through the lock and short runs.

## Levers that did not pay

- A run chained from the end state of the last one (its .ic lines, with the bias of the line solved afresh) would skip the 5 ns of settling. Its operating point with the clamped nodes took 20 to 43 s of gmin stepping, more than the settling it saves.
- A 20 ps step in the 4x deck moved the worst duty at the lock point from 50.36 to 50.58 % and the delay by 0.6 ps, and took about as much CPU time, because each step needs more Newton iterations.
- Starting the 2x and 1x decks in 4x and switching the mode pins at 20 ps does not work. The weak pull-ups of the mode decode take several ns, and the output was still changing its period at 6.7 ns.
- One 4x transient holding lock, short and long in turn would need about 3.5 ns of settling after each vctrl step (the replica amplifier's pole is at 139 to 187 MHz) and could not correct a miss, so it saves little over separate runs.

## Results

CPU time is the user and system time of the whole bench. Single runs were made alone in their own folders with the variables that signoff sets, and the corners with `signoff sim` at two jobs, its own overhead included.

| Run | Before (CPU s) | After (CPU s) | duty_pct before | duty_pct after |
|---|---|---|---|---|
| tt nominal | 264.5 | 212.1 | 48.5276 | 48.5276 |
| tt sample 1 | 219.0 | 98.0 | 53.898 | 53.9086 |
| ss nominal | 413.7 | 224.7 | 48.0535 | 48.0549 |
| ss sample 6 | 335.9 | 121.3 | 42.2798 | 42.283 |
| ff nominal | 287.5 | 158.9 | 48.5391 | 48.5381 |
| tt, nominal and six samples | | 923.5 | 45.37 to 54.06 | 45.37 to 54.06 |
| ss, nominal and six samples | | 874.9 | 42.28 to 55.06 | 42.28 to 55.07 |
| ff, nominal and six samples | | 852.2 | 46.25 to 53.67 | 46.24 to 53.68 |

Every duty of the 4x runs of the tt samples stayed within 0.1 % of the CI run except tt sample 2, whose long run landed at 1257.47 ps instead of 1257.74 ps and read 52.16 % instead of 52.23 %. The mode frequencies and the 0.8 GHz duty are unchanged to the printed digits.

Reproduce with `signoff sim signoff/titdll.toml combiner --corner tt` (and ss, ff).
