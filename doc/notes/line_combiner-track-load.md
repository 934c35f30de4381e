# Combiner wiring load

The schematic carries 5 fF of wire on each local 3.2 GHz net of the combiner. The first drawn combiner put 83 to 117 fF of wiring on each of them, most of it inside the leaf cells. Every leaf ran its metal3 tracks over its whole width, with the p and n tracks of a pair side by side and the outputs on a track above and one below the devices. Neighbouring tracks 0.4 um apart couple about 0.1 fF/um, so a 100 um mux or AND track picked up 10 fF from each neighbour before the assembly added its own 3 to 15 fF.

We now cut every track of the input, mux, follower and AND leaves to the span of its drops (at least 6 um), and put the riser that joins a net's upper and lower tracks beside the net's middle drop instead of at the leaf's left edge. The assembly lands on the port track's span and keeps free metal5 rows beside every trunk. The leaves keep their heights and still pass DRC and LVS alone.

| Nets | Full-width tracks (fF) | Cut tracks (fF) | Of which assembly (fF) |
|---|---|---|---|
| b1 to b7 (buffered taps) | 83 to 91 | 19 to 23 | 9 to 10 |
| a_k, c_k (mux outputs) | 88 to 99 | 22 to 28 | 6 to 10 |
| a_kl, c_kl (followers) | 45 to 48 | 12 to 18 | 2 to 7 |
| p_k (pulse gates) | 84 to 91 | 29 to 31 | 7 to 9 |
| q01, q23 (first OR level) | 89 to 98 | 31 to 33 | 9 to 10 |
| outp, outn | 55 to 58 | 21 to 22 | 2 |

The loads are still four to eight times the schematic's 5 fF. b0 is worse at 39 to 43 fF, because the mux c3 takes b7 and b0 from the two ends of the tap row and b0 crosses the block on a 436 um metal5 trunk. Every tap pin net (t0 to t7 in the combiner, t8 in combiner_load) carries 5.2 to 5.5 fF.

Runs: `make layout`, then `signoff run signoff/line_combiner.toml --only drc,lvs,pex`. The figures are the sums of the extracted wiring capacitance on each net of build/extracted/line_combiner.spice, and the assembly's share is that sum less the same ports' wiring in each leaf extracted alone.
