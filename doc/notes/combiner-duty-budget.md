# The 3.2 GHz duty budget left out the line's own duty drift

The plan split the ±15.6 ps of the 45 to 55 % duty limit into stage mismatch (±5 ps) and output stage asymmetry (±3 ps). The combiner bench, with the transistor line locked on its rising-edge delay and a 50.5 % reference, gave a worst cycle of 52.1 % at tt, 52.1 % at ss and 52.0 % at ff with no mismatch. About 6.5 ps of the margin is gone before any mismatch.

In 4x the output rises on the edges of t0 and t2 and falls on those of t1 and t3. The cycles that contain the gaps from t3 to t0 hold the duty error, because their intervals are t0f − t3r and t0r − t3f, which differ by (d0 + d3 − 1)·T with d the duty of a tap. At tt the taps read:

| Tap | t0 | t2 | t4 | t6 | t8 |
|---|---|---|---|---|---|
| duty | 50.59 % | 50.80 % | 51.11 % | 51.53 % | 52.19 % |

The reference brings 0.5 % of it, and each line stage adds about 0.2 %, because its falling delay is longer than its rising one (t8 − t0 is 1249 ps for rising and 1270 ps for falling edges). The two gaps at tt were 164.4 and 144.7 ps against 156.25 ps, and the combiner and outbuf add less than 1.5 ps (49.6 to 49.9 % at tt, ss and ff with ideal taps T/8 apart).

There is no fix in the combiner, since it only adds and subtracts tap edges. The budget now holds three terms: the reference (±3.1 ps at 50.5 %), the line's rise and fall mismatch up to t3 (about ±3.4 ps at tt), and the random terms of the plan. The worst cycle stays inside the limit, with about 9 ps left for mismatch. A line whose stages had equal rising and falling delays would return the 3.4 ps.

Runs: /work/runs/combiner/bench (tt, ss and ff folders, final4x.dat; iv.tcl lists the intervals and tap duties).
