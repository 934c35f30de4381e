# Combiner floorplan and the ring of muxes

Mux m of the combiner takes b_m on its x pair and b_m+1 on its y pair, so the eight muxes form a ring. With the eight tap inputs in one row, the link from b0 to the y pair of mux c3 ran the length of the cell (about 400 um). b0p and b0n carried 29 to 30 fF of wiring against 9 to 10 fF on b1 to b7, which by an RC estimate delays t0's buffered edge by about 13 ps in 4x. A wire that long costs about 26 fF on any metal, so no routing of that floorplan can close the gap.

## Floorplan

We fold the inputs into two rows over the tap bus: t0 to t3 left to right, t7 to t4 above them. Each column then holds two taps, and the ring closes on a column at each end (c3 takes b0 below b7, c1 takes b4 above b3). The 96.6 um mux is wider than the 64.8 um input pitch, so it is drawn as two leaves, its pairs with their loads (53 um) and its three tails (45 um). Each mux sits in the column of its x input, the lower tap's mux in the first row of pairs and the upper tap's in the second. The upper inputs and their muxes are mirrored, because their y links run the other way round the ring. A column's two followers sit above it and each pulse gate spans the two columns of its muxes. The cell shrinks from 537 x 176 um to 266 x 283 um (75,193 um2).

The tap pins now sit together at the bottom edge, 1.6 um apart (t0p at x = 124.4 um to t7n at 148.4 um). Each tap runs on a metal5 level of its own in a shielded band below the inputs, with a dead end that brings every tap to 156.3 um inside the cell. combiner_load carries the same band and length, so that t8 sees the same wiring.

## Results

Extracted wiring of the combiner's own routing (fF, leaf ports excluded), before and after:

| Nets | One row of inputs | Two rows |
|---|---|---|
| b0 to b7 | 9.2 to 10.3, b0 29.2 and 30.5 | 12.2 to 18.0 |
| a, shifted a | 6.8 to 10.3, 2.0 to 5.7 | 8.6 to 15.3, 5.9 to 9.6 |
| c, shifted c | 6.1 to 8.1, 5.4 to 7.4 | 7.8 to 15.1, 7.3 to 9.5 |
| p, shifted p | 7.0 to 9.0, 3.2 to 7.3 | 11.4 to 16.5, 6.1 to 10.2 |
| q, shifted q | 9.2 to 10.1, 7.6 to 9.6 | 13.2 to 18.1, 9.6 to 12.0 |
| outp, outn | 2.1, 2.4 | 2.0, 2.3 |
| taps inside the cell | input track and pin stub only | 24.5 to 27.4 |

In the whole block the taps carry 157.2 to 162.5 fF (t8 159.5 and 162.5) against 157.3 to 160.9 fF before. The tap bus of the top cell is still padded to t8, which sits to the right of the combiner (208 um a tap). Placing combiner_load next to the pin cluster would cut most of that bus.

b0 and b4 close the ring within a column and had no horizontal link (9 to 13 fF), so their trunks are stretched to 40 and 50 um, as long as a link to the next column. q01 crosses the row of or23 on its way to the output AND, so q23 carries a dead end down through two rows, which halves that gap.

The sets are not yet equal to 2 fF. The upper taps' b nets climb past the first row of pairs and run 2 to 3 fF heavier than the lower ones, and a and c still differ by 6 to 7 fF between the lower and the upper muxes.

## After the faster gates

The pulse and OR gates at twice the current (doc/notes/line_combiner-pulse-swing.md) no longer fit two pulse gates and two followers in one row. The p followers now sit beside the OR gate they drive, the second and third pulse gates are mirrored so that their a and c inputs do not cross, q23's dead end is 30 um, and the AND leaves have their tails at the ends and their loads in the middle, so that the output tracks span only the transistors. A free track slot keeps the n outputs of the inputs and mux pairs away from vcc, which had made b_n, a_n and c_n about 4 fF heavier than their p nets. The sets now span b 22.6 to 27.3, a 22.1 to 27.8, c 22.8 to 28.7, p 30.6 to 34.9 and q 32.0 to 34.7 fF, and the combiner is 266 x 290 um.

The taps of the whole block came out 80.5 to 84.6 fF after this floorplan with the trimmed line (doc/notes/line_combiner-tap-loads.md), which the tap bus then evened out.

Runs: `make layout`, then `signoff run signoff/line_combiner.toml --only drc,lvs,pex`, and the sums of the capacitors on each net of build/extracted/line_combiner.spice.
