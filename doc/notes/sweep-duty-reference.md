# 3.2 GHz duty over the reference

The worst 4x cycle of the extracted line_combiner without mismatch falls as the reference rises, and at ss it
leaves the specification's 45 to 55 % at 840 MHz. Each figure is the worst cycle of the combiner bench's 4x
deck at the lock point that its own runs find (extraction, no mismatch).

| Reference (MHz) | tt (%) | ss (%) | ff (%) |
|---|---|---|---|
| 760 | 47.74 | 46.16 | 48.29 |
| 780 | 47.68 | 45.87 | 48.22 |
| 800 | 47.58 | 45.56 | 48.25 |
| 820 | 47.46 | 45.18 | 48.20 |
| 840 | 47.27 | 44.84 | 47.99 |

The figures come from `make sweep-reference CORNER=tt` (and `CORNER=ss`, `CORNER=ff`), recorded in
doc/results/sweep-reference-tt.md, -ss.md and -ff.md.

## Cause

Each pulse of the combiner keeps the difference between the rising and the falling delay of one
series-gated level, so its high time is short by a few ps whatever the period. That loss is a larger share of
a shorter cycle. At ss the cycle is short by 12.6 ps at 760 MHz (3.84 % of 329 ps) and by 15.4 ps at 840 MHz
(5.16 % of 298 ps), so the loss also grows a little with the reference.

## Fix

None here. This is the structural offset that the open combiner duty row already lists, and the fix of that
row (a level whose rise-fall difference runs the other way, or balanced gates) must hold at 840 MHz at ss too,
where the margin is smallest. The 800 MHz figures of the combiner bench alone do not show this corner.
