# Redraw of line_combiner for the two-pole stage

The stage of circuits/stage.sp now holds a pre-stage (four pair instances, two rppd of 28 um and two PMOS loads, one tail copy) ahead of the output pair, its loads and four tail copies. layout/line_combiner.tcl draws it as one row, like the first stage, with the output pair and its loads at the channel side, the pre-stage pair and its loads inside them and the tail copies at the far edge, under the metal4 straps of the folded line.

## Stage

- The two 28 um rppd of the pre-stage would set a row 31 um high and make every channel line 75 um longer. They are laid across the row instead, one above the other, the upper one shifted by 2.5 um so that each head drops to its track clear of the other resistor (place_rppd_across, place_rppd_stack).
- The pre-stage pair and all tail copies are drawn upside down. mn, mp and tail are then met only from below the row and the four tap nets only from above it, so that no riser lands on mn or mp. ptail, which meets the pair's emitters above and the master copy's collector below, is the one net joined across the row.
- The base drop of xq1 runs beside a tail drop down to the mp track and made mp 0.55 fF heavier than mn. A dead end of 8.5 um on mn (stage_mn_trim) evens them to 10.90 and 10.96 fF.
- Free slots between all four tap tracks took 3.3 fF of p to n capacitance off each tap for 2.4 um more stage height.
- The Nx = 2 tail, the MIM placer and the KLayout PCell step are gone, since no device of the block uses them.

We also tried two other track plans. With the tap tracks of the stage on metal5 instead of metal3, the stage's outputs and inputs came out 1 fF heavier each, with more p to n capacitance, because most of their load is the drops and device wiring under the track. With ptail below the row, the pre-stage bases no longer cross it and each input track lost 2.1 fF, but mn and mp gained 1.4 fF from the emitter drops that cross them and the channel grew by 8 um, so ptail stays above, where mn and mp stay lighter.

## Tap bus and combiner_load

combiner_load now sits between the tap bus and the combiner, just right of the channel, with its input and mux side by side and its bias laid flat above them (combiner_bias_flat). Left beside line_stages, it put t8's pin about 220 um from the channel on the wider line, and between the bus and the combiner its old bias, 61 um tall, lifted the combiner by as much. The longest tap bus before trims went from 277 um on the first drawing of the new stage to 128 um (144 um with the first stage). combiner_load takes vcc on a riser of its own beside the gnd riser at the right edge.

tap_trim was refitted twice with layout/tap_trim.tcl. The first pass at 0.07 fF/um left the taps 1.0 fF apart, and the second at 0.1 fF/um within 0.14 fF.

## Combiner

circuits/combiner.sp gave every follower four units and the pulse gates 400 ohm loads while the line was redrawn. The drawing follows it: one follower leaf for all followers, and combiner_and_pulse (eight units, 400 ohm) beside combiner_and (eight units, 600 ohm) for the first OR level.

## DRC and LVS failures

| Check | Seen | Cause | Fix |
|---|---|---|---|
| LVS | xcomb/xshifta0/xm_p W = 4 um in the layout against 8 um, and the same for every a and c follower | combiner.sp changed to four-unit followers | every follower drawn with four units |
| DRC | 20 errors of 5.5 Act.b (Activ space 0.21 um) in the row of mux followers | four-unit followers are 34.2 um wide and overlapped at the old 31 um spacing | followers on their own 34.6 um pitch, combiner 283 um wide |

The first drawing of the new stage passed both checks. The planted fault tests/faults/layout_load_on_wrong_output.patch applies to the new script, and LVS then fails with 132 rppd in the layout against 142 in the schematic and t0p to t8p each lacking an rppd end.

## Results

Extraction at the nominal corner. Ground is all capacitance of the net except that to its own partner, and the load is ground plus twice p to n, since a tap swings differentially.

| Tap | p to ground (fF) | n to ground (fF) | p to n (fF) | Load (fF) |
|---|---|---|---|---|
| t0 | 58.0 | 58.0 | 27.6 | 113.2 |
| t1 | 57.9 | 57.9 | 27.7 | 113.2 |
| t2 | 59.0 | 58.9 | 27.1 | 113.1 |
| t3 | 58.2 | 58.2 | 27.5 | 113.1 |
| t4 | 60.4 | 60.4 | 26.4 | 113.2 |
| t5 | 60.9 | 60.9 | 26.1 | 113.2 |
| t6 | 59.4 | 59.4 | 26.9 | 113.2 |
| t7 | 59.4 | 59.4 | 26.9 | 113.2 |
| t8 | 57.1 | 57.1 | 28.1 | 113.2 |

The line was designed for 52 fF to ground and 28 fF from p to n, a load of 108 fF, which the first stage met with 49 to 54 fF and 27 to 29 fF. The extra 6 to 7 fF to ground lie in line_stages, which now gives each tap 30.3 to 30.8 fF to ground against 23.7 to 24.0 fF, while the tap bus and the combiner carry what they did before. In the stage alone the output and input tracks carry 12.5 to 13.0 and 9.8 to 10.1 fF against 11.0 and 4.7 fF in the first stage, because the input track spans the four pre-stage instances and the output pair before it reaches the loads, and the pre-stage bases couple 3.2 fF to ptail. The channel lines are 169 um long against 178 um.

| Figure | First stage | Redraw |
|---|---|---|
| mn and mp wiring (fF) | none | 10.90 and 10.96, 2.08 between them |
| line_stages (um) | 174 x 178 | 439 x 169 |
| line_combiner.area_um2 | 206,750 | 253,980 |
| line_combiner.wiring_fF | 5,465 | 6,962 |
| MOS instances after joining, from fingers | 125 from 655 | 145 from 867 |
| CPU s: drawing, extraction, joining | 8.4, 6.4, 0.13 | 5.7, 6.5, 0.11 |
| CPU s: DRC and LVS | 27.0 | 26.0 |

Runs: `make layout`, then `signoff run signoff/line_combiner.toml --only drc,lvs,pex`. A trial build goes elsewhere with `LAYOUT_OUT=DIR magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/line_combiner.tcl < /dev/null`. The tap loads are the sums of the capacitors on each net of the joined netlist, and `tclsh layout/tap_trim.tcl build/layout/line_combiner.spice "CURRENT TAP_TRIM" 0.1` refits the trims.

## Combiner wiring

On the extraction the combiner's own duty offset read 2 to 4 ps worse than on the schematic with even wiring. The extraction showed the cause: from net to net of one kind the load differed by up to 11 fF, and between p and n of one net by up to 3.4 fF. The b0 nets carried 5.9 fF from p to n where the other buffer nets carried 1.7 to 3.9 fF. We now route the combiner so that p and n keep apart, and we trim every net of one kind to the same load, as the taps are trimmed.

These made the differences:

- A p column and its n column side by side on metal4, 0.8 um apart (b0 over 37 um, and a3, c0 and c3).
- p and n tracks side by side in the leaves (the outputs of every AND cell, input buffer, mux and follower). In the pulse and OR gates these tracks span the whole leaf and made about 3.3 fF of their 7 to 8 fF from p to n.
- p and n trunks three to six rows apart on metal5. Magic counts sidewall coupling out to 8 um (sidehalo in the kit's extraction rules), so two trunks 4.8 um apart over 100 um still coupled about 1.2 fF.
- Long trunks on the first free row beside a supply strap (a3ln took 2.6 fF from vcc).
- Unequal lengths, from where each net's leaves sit.

The changes, all in layout/line_combiner.tcl:

- Free slots keep outn and outp apart in combiner_and (pulse, OR and output gates), combiner_input and combiner_mux_pairs, keep outp off vb in combiner_input, and keep the follower's outputs apart above and below its row.
- A fast net's column keeps the next column on either side free of other nets' columns, and its partner's columns 10, 6 or 3 columns away, whichever is the widest that its ends allow (crowded, pick_column). p and n trunks keep ten rows (8 um) apart wherever they could run side by side (near_partner_trunk), and fast trunks keep two free rows from a supply strap (near_strap).
- Every buffer, mux, pulse and OR net, and each shifted copy, gets a dead end on its trunk (combiner_trim, extend_trunk). It runs along the trunk's own row, p to the right and n to the left so that the two never run side by side, and hangs down a free column where the row is taken. A trimmed net always takes a trunk. The trims replace the stretched trunks of b0 and b4 and the dead ends on q23.
- layout/net_trim.tcl refits combiner_trim from an extraction. Each side's load is its total capacitance plus that to its partner, as tap_trim.tcl counts it, and every side is made up to the heaviest side of its kind without its trim. A slope of 0.12 fF/um converged in four to six passes after each routing change. At 0.07 fF/um the first pass overshot by up to 6 fF, because a dead end that hangs down a column or crosses other routes carries more than a bare metal5 run.

The outputs (outp, outn) are not trimmed, since they end on the block's ports, and stay 0.3 fF apart.

tap_trim was refitted with combiner_trim at every pass, mainly for the taller combiner_input, which also lifts the combiner above combiner_load. Every tap now carries 113.64 to 113.65 fF (ground 57.3 to 61.7 fF a side, 26.0 to 28.2 fF from p to n), against 113.1 to 113.2 fF before.

### Results

Extraction at the nominal corner. Ground is all capacitance of the net except that to its own partner, and the side load is ground plus twice p to n.

| Nets | Side load before (fF) | Side load after (fF) | p to n before (fF) | p to n after (fF) | Largest p against n ground, before (fF) | After (fF) |
|---|---|---|---|---|---|---|
| buffer (b0 to b7) | 25.2 to 31.9 | 25.7 | 1.70 to 5.90 | 0.59 to 0.97 | 3.0 | 0.02 |
| mux (a0 to a3, c0 to c3) | 25.5 to 36.6 | 28.5 to 28.6 | 3.11 to 6.43 | 1.26 to 2.63 | 3.4 | 0.09 |
| shifted mux (a0l to c3l) | 18.4 to 24.6 | 22.5 to 22.6 | 1.62 to 2.55 | 0.53 to 0.96 | 1.9 | 0.04 |
| pulse (p0 to p3) | 37.9 to 44.0 | 32.7 | 7.34 to 8.08 | 2.92 to 3.04 | 3.2 | 0.02 |
| shifted pulse (p0l to p3l) | 17.6 to 21.9 | 20.4 | 2.49 to 3.18 | 0.65 to 1.31 | 1.5 | 0.00 |
| OR (q01, q23) | 38.9 to 42.6 | 34.2 | 7.03 to 7.93 | 2.83 to 2.92 | 1.4 | 0.01 |
| shifted OR (q01l, q23l) | 26.1 to 27.8 | 25.8 | 3.22 to 3.99 | 0.85 to 0.93 | 0.5 | 0.01 |
| output (outp, outn) | 22.2 to 22.5 | 16.0 to 16.4 | 5.95 | 2.66 | 0.3 | 0.31 |

Each net, by the name of its pair:

| Net | Before: p, n to ground (fF) | Before: p to n (fF) | After: p, n to ground (fF) | After: p to n (fF) |
|---|---|---|---|---|
| b0 | 20.1, 19.3 | 5.90 | 23.7, 23.7 | 0.97 |
| b1 | 20.1, 21.9 | 2.56 | 24.4, 24.4 | 0.61 |
| b2 | 21.9, 22.1 | 2.55 | 24.5, 24.5 | 0.59 |
| b3 | 21.2, 24.1 | 2.44 | 24.4, 24.4 | 0.65 |
| b4 | 20.0, 18.5 | 3.91 | 24.2, 24.2 | 0.75 |
| b5 | 22.6, 25.0 | 1.70 | 24.3, 24.3 | 0.68 |
| b6 | 24.9, 25.1 | 1.77 | 24.3, 24.3 | 0.67 |
| b7 | 22.7, 25.2 | 1.71 | 24.2, 24.2 | 0.73 |
| a0 | 18.4, 20.6 | 3.56 | 25.8, 25.8 | 1.39 |
| a1 | 24.0, 21.7 | 3.11 | 25.7, 25.7 | 1.42 |
| a2 | 22.2, 21.6 | 3.88 | 25.7, 25.7 | 1.44 |
| a3 | 20.6, 21.6 | 6.43 | 25.6, 25.5 | 1.52 |
| c0 | 19.9, 17.9 | 5.11 | 23.3, 23.3 | 2.63 |
| c1 | 19.8, 20.5 | 3.37 | 24.8, 24.8 | 1.88 |
| c2 | 22.9, 26.3 | 3.22 | 25.5, 25.5 | 1.52 |
| c3 | 23.1, 24.0 | 6.29 | 26.0, 26.0 | 1.26 |
| a0l | 14.2, 14.8 | 2.16 | 21.3, 21.3 | 0.61 |
| a1l | 14.6, 15.7 | 2.55 | 21.2, 21.2 | 0.69 |
| a2l | 18.0, 19.6 | 1.95 | 21.2, 21.2 | 0.66 |
| a3l | 18.4, 20.3 | 2.13 | 21.2, 21.2 | 0.66 |
| c0l | 19.4, 18.8 | 1.62 | 21.5, 21.5 | 0.53 |
| c1l | 17.2, 16.7 | 1.64 | 21.5, 21.5 | 0.53 |
| c2l | 16.6, 15.6 | 1.74 | 21.1, 21.1 | 0.75 |
| c3l | 14.2, 15.2 | 2.12 | 20.6, 20.6 | 0.96 |
| p0 | 23.8, 22.9 | 7.46 | 26.6, 26.6 | 3.03 |
| p1 | 24.6, 27.9 | 8.08 | 26.8, 26.8 | 2.94 |
| p2 | 23.2, 25.1 | 7.39 | 26.9, 26.9 | 2.92 |
| p3 | 25.0, 23.2 | 7.34 | 26.6, 26.6 | 3.04 |
| p0l | 12.5, 13.3 | 2.54 | 18.7, 18.7 | 0.84 |
| p1l | 13.3, 14.8 | 3.18 | 18.6, 18.6 | 0.89 |
| p2l | 15.9, 15.2 | 2.99 | 19.1, 19.1 | 0.65 |
| p3l | 13.7, 13.8 | 2.49 | 17.8, 17.8 | 1.31 |
| q01 | 25.8, 26.7 | 7.93 | 28.4, 28.4 | 2.92 |
| q23 | 24.9, 26.3 | 7.03 | 28.6, 28.6 | 2.83 |
| q01l | 19.8, 19.4 | 3.99 | 24.0, 23.9 | 0.93 |
| q23l | 20.2, 19.6 | 3.22 | 24.1, 24.1 | 0.85 |
| out | 10.6, 10.3 | 5.95 | 10.7, 11.0 | 2.66 |

The p to n capacitance is even within 0.4 fF on every kind but two. c0 (2.63 fF) and c1 (1.88 fF) read more than the other mux nets (1.26 to 1.52 fF), and p3l (1.31 fF) more than the other shifted pulse nets (0.65 to 0.89 fF). The ends of these nets on their leaves are short tracks that leave no room for the p and n columns to keep apart. Their side loads match the rest of their kind.

| Figure | Redraw | Even wiring |
|---|---|---|
| combiner (um) | 283.0 x 290.2 | 283.0 x 303.8 |
| line_combiner.area_um2 | 253,980 | 260,112 |
| line_combiner.wiring_fF | 6,962 | 7,072 |
| CPU s: drawing, extraction, joining (two runs each, side by side) | 5.4, 7.2, 0.13 | 6.5, 7.0, 0.11 |
| CPU s: DRC and LVS (two runs each, side by side) | 34.1, 43.8 | 36.6, 36.9 |

Both checks pass, and the planted fault tests/faults/layout_load_on_wrong_output.patch applies unchanged and fails LVS as before (132 rppd in the layout against 142).

The combiner bench on the extraction, without mismatch, against the redraw that is in the tree:

| Corner | Layout | path_high_ps | path_error_ps | path_rms_ps | duty_lock_pct | CPU s |
|---|---|---|---|---|---|---|
| tt | redraw | −3.15 | 5.24 | 3.38 | 48.64 | 234 |
| tt | even wiring | −1.43 | 2.40 | 1.54 | 49.21 | 232 |
| ss | redraw | −3.20 | 5.80 | 3.60 | 48.40 | 290 |
| ss | even wiring | −0.92 | 2.22 | 1.14 | 49.35 | 308 |
| ff | redraw | −2.55 | 4.24 | 2.77 | 48.91 | 318 |
| ff | even wiring | −0.63 | 1.89 | 0.79 | 49.54 | 263 |

The combiner_path_offset row (±3 ps) now holds at tt and ss, where the redraw missed it by 0.15 and 0.20 ps. The schematic with even wiring reads −1.10, −0.03 and −1.09 ps at tt, ss and ff (doc/notes/combiner-symmetry.md), so 0.3 ps of the offset at tt and 0.9 ps at ss still lie in the layout, while ff reads 0.5 ps less than the schematic.

One trap cost two trial runs: `signoff extract` on a configuration that names the project's own extraction (as signoff/line_combiner.toml does) passes that netlist through, so the figures did not move. A trial extraction needs `-D extracted=`, as the Makefile's layout rule has.

Runs, in a folder of our own so that build/layout stays untouched:

    LAYOUT_OUT=build/layout_work/layout magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/line_combiner.tcl < /dev/null
    signoff extract build/layout_work/line_combiner.toml line_combiner -D extracted= --to build/layout_work/extracted --out build/layout_work/signoff_extract
    tclsh layout/extraction.tcl build/layout_work/extracted/line_combiner.spice build/layout_work/layout/line_combiner.spice
    tclsh layout/net_trim.tcl build/layout_work/layout/line_combiner.spice "CURRENT COMBINER_TRIM" 0.12
    tclsh layout/tap_trim.tcl build/layout_work/layout/line_combiner.spice "CURRENT TAP_TRIM" 0.1
    signoff run build/layout_work/line_combiner.toml --only drc,lvs --out build/layout_work/signoff

where build/layout_work/line_combiner.toml is signoff/line_combiner.toml with the gds and extracted paths in that folder. The bench runs use signoff/titdll.toml with the same two paths changed:

    signoff sim build/layout_work/titdll_dev.toml combiner --corner tt --samples 0
