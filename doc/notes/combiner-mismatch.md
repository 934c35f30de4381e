# Duty under the kit's mismatch

With the kit's mismatch sections the 4x duty moves far more than the plan's ±5 ps of stage mismatch allows. Two samples at tt gave a worst cycle of 47.6 % (seed 1) and 66.2 % (seed 2) in the combiner bench, against 52.1 % with no mismatch. Seed 2 fails the 45 to 55 % limit.

Most of seed 2 comes from the line. Its tap duty runs 50.7 % at t0, 53.8 % at t2 and 60.6 % at t8, and one gap of the 4x output shrinks to 88 ps. The tap edges are slow (the node is about 1.7 kohm and 136 fF, so the differential slope at the crossing is near 1 mV/ps), and a stage offset of a few mV moves its rising and falling crossings by several ps in opposite senses.

The combiner adds its own share for the same reason. Its mux pairs see the slow tap edges, and the kit draws the emitter area of every npn13G2 instance with a 10 % sigma whatever its Nx, so each pair has an offset of about 3.5 mV sigma, some 3 ps a crossing. With line-like taps from ideal sources (1.67 kohm into 136 fF, T/8 apart) the combiner and outbuf alone gave worst cycles of 46.5 % (seed 2) and 49.1 % (seed 3) at tt.

This is not fixed. The options we see, none of them run:

- Parallel input devices in the mux. Since the kit's mismatch does not scale with Nx, only more instances average it, and four instances would add about 40 fF to each tap side.
- Faster tap edges from the line, which would shrink the line's share as well.

Runs: /work/runs/combiner/bench/tt_s1 and tt_s2 (iv.tcl gives the intervals and tap duties), /work/runs/combiner/design (tb_tt_4x_line_2.sp and _3.sp).
