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

- A run chained from the end state of the last one (its .ic lines, with the bias of the line solved afresh) would skip the 5 ns of settling. Its operating point with the clamped nodes took 20 to 43 s of gmin stepping, more than the settling it saves. With the bias nodes as nodesets it took 1 to 3 s, but under mismatch the line delay drifts for tens of ns, so chained runs read several ps off the balanced ones and the secant steps needed more runs (combiner-chained-runs.md).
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

## Search on the 4x deck

The search deck (20 ps steps, no div8) costs about as much as a 4x run (7.1 against 8.6 CPU s at tt), because the CPU time follows the edges simulated more than the step. The lock search therefore runs on the 4x deck and stops within the lock tolerance of 3 ps, so its last run is the lock run. A sample now takes four runs where it took five or six. A search that moves back into a band that it left the other way stops, since neither band reaches one period, so sample 6 takes three or four runs where it took nine or ten. The decks, steps, windows and offset runs are unchanged, and every run still starts balanced.

Each row is `signoff sim signoff/titdll.toml combiner --corner tt --samples 6 -j 1` (and ss, ff) alone on the machine, and "before" is the same command with the previous search. CPU time is the user and system time of the whole command.

| Corner | CPU s before | CPU s after | duty_pct of samples 1 to 5 before | after | duty_pct without mismatch before | after |
|---|---|---|---|---|---|---|
| tt | 316.7 | 209.2 | 41.19 to 46.00 | 41.15 to 46.00 | 46.84 | 46.84 |
| ss | 322.2 | 245.2 | 36.33 to 42.83 | 36.33 to 42.83 | 45.11 | 45.11 |
| ff | 349.8 | 297.7 | 42.39 to 53.56 | 42.44 to 53.56 | 47.26 | 47.26 |

At ff the samples had locked after two search runs on the cheaper deck, and two samples repeated one 4x run at half the step after a time step too small, so the saving there is smaller. The worst cycle of each sample moved by at most 0.06 % (ff sample 1, 43.93 against 43.99 %). The lock run now lands anywhere within 3 ps of the period, where the search deck's 1 ps used to bring it within 1.5 ps, so duty_lock_pct moved by up to 0.33 % (tt sample 5, 45.15 % at 1249.5 ps against 45.48 % at 1251.3 ps). The mode frequencies and the 0.8 GHz duty are unchanged to the printed digits.

Scaled by these three corners (752 against 989 CPU s), the CI run's 45.3 CPU minutes for the bench become about 34.5, which misses the aim of 25. Each sample is now two search runs and two offset runs from the balanced start, so a further cut needs shorter runs, and the drift of combiner-chained-runs.md stands against those.

## Figures of every sample

Every run prints the mean duty of each tap over its window as tap_duty_t0_pct to tap_duty_t8_pct, from the lock run. A sample whose search finds no lock point prints lock_found = 0, the band, vctrl and line delay of the run that came closest to one period (closest_code, closest_vctrl, closest_delay_ps) and that run's tap duties, and no duty_pct. signoff then counts it as a run of duty_3g2 that gave no value and names it in the row, for example "1 of 6 runs gave no value: at tt sample 6, no line 'duty_pct = number' was printed". Any other failure of the bench, such as an offset run that cannot land, still ends it with an error.

