# Bands picked by the logic's own rule

The loop bench took the nearer of the search's band and the next faster one to one period at vmid, and the fit and noise benches took the band whose lock point lay nearest vmid. The logic has neither rule. Its search keeps the fastest band that is still slower than one period at vmid, and drift tracking then steps one code towards the centre while the lock point lies beyond a window edge. A bench that picks another band reads its rows in a band that the die never runs in.

## Fix

- `loop::search` is the three-bit search alone, and `loop::drift_band` steps the band as drift tracking does until the lock point lies inside the window, measuring each band it visits.
- `fit::lock_band` runs the same search on the ramped bands and the same drift steps. The noise bench takes its band from it.
- Tests: `tests/loop.test` (drift cases with a line per band, both directions and a band pair that hands back), and the fit bench's self-test, which checks `fit::lock_band` against the same rule applied to all eight bands at once.

## Effect

At 800 MHz the loop bench's trials end in the band that it took before at every corner (3, 5 and 2 at tt, ss and ff), so the loop rows do not move. The fit bench reads the bands on its ramped curves, which differ from the loop's trial runs by a few ps, and there the logic's rule moves three lock points to the slower band:

| Corner | bands of lock at 760, 800, 840 MHz, before | after | bandwidth at the lock points (MHz), before | after |
|---|---|---|---|---|
| tt | 3, 3, 4 | 2, 3, 4 | 12.80, 13.28, 14.12 | 10.27, 13.28, 14.12 |
| ss | 4, 5, 5 | 4, 4, 5 | 9.09, 9.54, 9.86 | 9.09, 8.82, 9.86 |
| ff | 2, 3, 3 | 2, 2, 3 | 17.12, 16.40, 18.54 | 17.12, 14.92, 18.54 |

At tt and 760 MHz band 3 holds 1304 ps at vmid, short of the 1316 ps period, so the search clears its bit and ends in band 2, which locks at 0.740 V near the upper trip. With band 2 among the bands of lock, the window figure at its vwlo reads 6.75 MHz, so bandwidth_window is unmet at tt as well as at ss.

The lock point near the upper trip is the case that the search point vsearch, half a band step below vmid, is meant to remove, so every code would lock between x ≈ 0.93 and 1.08.

Runs: `signoff sim signoff/titdll.toml fit --corner CORNER` and `signoff sim signoff/titdll.toml loop --corner CORNER` at tt, ss and ff, extraction; the figures before are those of the CI run of 65caea4.
