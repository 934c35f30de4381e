# 3.2 GHz duty under mismatch: attempts

The row duty_3g2 asks for a worst 3.2 GHz cycle of 45 to 55 % in six fixed-seed mismatch samples at tt, ss and ff. The XOR combiner of the first design, which used both edges of t0 to t3, gave 38 to 68 %. Every attempt below builds the output from rising tap crossings alone (combiner-design.md), and the bench takes the worst cycle over line delays of T − 8 ps, T and T + 8 ps.

Each run is `signoff sim signoff/titdll.toml combiner --corner tt --samples 6`. Samples are not comparable between attempts, because an added instance shifts the kit's draws of every later instance.

## What sets the duty

In 4x a cycle is high from the rising crossing of t_k to that of t_(k+1) and low from there to t_(k+2), so its duty is I_a / (I_a + I_b) with I_a and I_b two adjacent line intervals as the output sees them. One picosecond of I_a − I_b is 0.16 % of duty. The static error of ± 8 ps moves the last cycle of each period by ± 1.3 %, and the circuit without mismatch adds up to ± 0.5 %.

Each interval carries two kinds of random terms:

- the stage that makes the later tap: its pair offset (3.7 mV for single instances) against the tap edge, and its tail current,
- the combiner paths of the two taps: mostly the offset of each tap buffer against the same edge.

The tap edge is slow. The differential slope at the crossing is 0.80 to 0.85 mV/ps with the combiner in place (0.93 mV/ps with the old mux input), so 1 mV of offset is about 1.2 ps. With s the stage term and p the path term, I_a − I_b has a variance of 2 s² + 6 p², because the middle tap enters both intervals with opposite signs.

In sample 2 of attempt 1 we ran the 4x deck again with the internal nodes saved. The line intervals spread by 4.8 ps sigma and the path delays from each tap to the output by 4.5 ps sigma, of which 3.6 ps was in the tap buffers and 2.2 ps in the muxes, about 1.6 times the estimate from the offsets. The outbuf added 2.3 ps between rising and falling edges in that sample, which shifts every cycle alike.

## Attempt 1

Combiner as in combiner-design.md with four instances a side in each tap buffer, one in each mux pair, stage unchanged. Three instances of four emitters a side in the outbuf pair, after a first run showed its output drifting by 0.25 ps a period from the heating of the first ns.

| Corner | duty_pct over six samples | No mismatch (T − 8 ps, T, T + 8 ps) |
|---|---|---|
| tt | 47.09 to 55.39, one sample outside | 48.55, 50.37, 51.25 |

The heavier tap load moved lock at tt from vctrl 0.59 to 0.72 V in band 3.

## Attempt 2

As attempt 1, and in the stage two instances a side in the pair, the tail as two copies of the linebias master (one emitter and 2 kohm each) and the node cap_cmim cut from 83 to 75 fF to hold the tap capacitance. Two instances a side in each mux pair and in the outbuf followers.

| Corner | duty_pct | Note |
|---|---|---|
| tt | 47.65 and 55.30 in the two samples that finished | sample 2 found no operating point with any aid |

Lock at tt moved to vctrl 0.69 V. The worst cycle did not improve, and the full deck lost its operating point more often (eight retries in one sample). We took the stage back to its original form.

## Attempt 3

As attempt 1, with eight instances a side in each tap buffer. This is the design in circuits/combiner.sp.

| Corner | duty_pct over the samples run | Band at lock |
|---|---|---|
| tt | 47.03 to 53.10 in all six samples (no mismatch: 48.62, 50.39, 51.41 at T − 8 ps, T, T + 8 ps) | 5 |
| ss | 46.24 and 46.02 in samples 1 and 2; sample 3 found no band that reaches one period inside the window; samples 4 to 6 not run | 7 and 6 |
| ff | 46.51 to 53.21 in all six samples (no mismatch: 48.64, 50.37, 51.41) | 4 and 5 |

In a first tt run, with the search on the whole deck, sample 4 stopped on a time step too small in its 2x run, before the bench retried such a run at half the step, and the five others gave 46.87 to 53.14 %. With the present bench (search on combiner_load at 20 ps steps) the six tt samples gave 47.03 to 53.10 %, all in band 5, and no run needed the half step. The ss and ff samples ran with a copy of the configuration whose combiner bench allowed 30 minutes, since one sample takes about 12 minutes at ss and 8 at ff against the 10 minutes that signoff/titdll.toml gives the bench.

The slope at the tap crossing fell only from about 0.82 to 0.77 mV/ps, but the tap load grew again. Lock at tt moved to band 5 at vctrl 0.685 V, where the line was designed to lock in band 3. Without mismatch at ss the search found band 7 at 0.802 V with eight instances and band 5 at 0.820 V with four, against an upper window edge of 0.896 V, so the eight-instance buffer costs about two bands at ss and leaves no band above lock. By the secant slope there (0.50 ns/V), 840 MHz at ss would need vctrl near 0.93 V in band 7, beyond the window. The line bench has not been run with this tap load, so the reference range is open.

## Where this leaves the row

The row is still unmet. With the design of attempt 3 every sample run at tt and ff lies inside 45 to 55 %, and the two ss samples that locked read 46.02 and 46.24 %. But one ss sample found no lock point, because the tap load of the eight-instance buffers moved lock to the top band, and ss samples 4 to 6 have not been run. Attempt 3 meets the duty only if the line gains about two bands of range at ss.

The remaining levers all cost something the plan holds elsewhere:

- More instances in the stage pair and tail (attempt 2) take tap capacitance that the node cap_cmim can give back only down to its least size, and they made the whole deck harder to converge.
- More instances in the tap buffer take tap capacitance and move lock up the bands.
- More swing on the line would steepen the tap edge for every term at once, but the swing is set by the replica in linebias for the whole delay law.

## Attempt 4

As attempt 3, with two instances a side in each tap buffer. This is the design in circuits/combiner.sp. The tap load of attempts 1 and 3 broke the line bench, which had met every row at ss before: with four or eight instances a side, band 0 stops passing the reference below about 0.18 V at ss and the whole ramp of that band fails (combiner-tap-load.md). Two instances a side keep the line's range at ss and ff as it was, and the loop bandwidth at the lock points inside 8 to 20 MHz. The duty figures of this attempt are those of the whole CI run named in README.md.

The row therefore stays unmet until the tap can carry the averaging without its capacitance. The levers we see are an emitter-follower buffer on each tap ahead of a wide pair, or a line with more tail current and less resistance, which keeps the delay with a smaller node capacitor and leaves room for the pair's capacitance.

## Attempt 5, on the extraction

The drawn block brought about 30 fF of wiring onto every pulse and OR net, and its first extraction gave 41 to 48 % at tt without mismatch: the 156 ps pulses stopped short of full swing at 1.2 kohm (doc/notes/line_combiner-pulse-swing.md). The pulse gates and the first OR level now run 8 units into 600 ohm and the output OR 12 units into 400 ohm, the followers after them four units, and the taps carry equal total plus p to n capacitance. Without mismatch the drawn bench reads 47.58 % at tt and 45.51 % at ss. The six mismatch samples of the combiner bench at tt spread from 40.83 to 54.19 % in a run on this layout, about the spread of the schematic's samples but centred 2.4 points lower, so the row is now unmet at tt as well.

The offset that is left is systematic: one AND and two OR levels leave one level's difference between rising and falling output delay in every pulse, which at ss put the mean duty at 46.4 % without mismatch. A further doubling of the pulse and OR current gave only 1.1 points in a what-if on the extracted netlist. The next lever is a fourth level: the output OR followed by a series-gated AND with both inputs tied together, whose rising and falling delays differ the other way, so that every pulse passes two AND and two OR levels and their differences cancel. It costs one more gate at the output current and is not built yet.
