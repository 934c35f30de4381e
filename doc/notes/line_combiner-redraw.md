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

## Stage polarity

On the extraction every stage crossed its rising tap later than its falling one, by 1.3 to 2.6 ps, so the tap duty fell by about 0.16 % a stage, from 50.28 % at t0 to 49.01 % at t8, and tap_duty read 1.49 % against its limit of 1 %. The extraction showed p and n tap nets that differ in the same way at every tap. The p net took 0.9 fF more from vpg (the stage's outp track lies nearest it) and the n net 1.5 fF more from vtb (the inn track lay under it) and 0.6 fF more from the tail of the combiner input. The tap trims had made up these differences to ground, so the ground part of p and n alternated by about 3 fF from tap to tap.

Scratch decks on the line bench's duty deck showed where the delay difference comes from. Making every coupling of a tap net to other nets even between p and n, or every coupling between taps, moved the per-stage difference by less than 0.3 ps. Making the couplings of mn and mp even removed the part that follows the stage cell. mp takes 1.46 fF more than mn from the output pair's tail, which dips at every crossing, and mn makes up its total with its dead end to ground. The rest, about 0.6 ps a stage, is in the schematic too. With 58 fF to ground a side and 27.5 fF from p to n on every tap, the schematic line reads 0.4 to 0.9 ps a stage and a duty of 50.48 % at t0 and 50.05 % at t8.

We now cross every other stage. xst1, xst3, xst5, xst7 and xdummy take their inputs and give their outputs crossed, so that the cell's p side carries the tap's n net, and whatever differs between the cell's two sides acts on the rising crossing in one stage and on the falling crossing in the next. Every tap is then driven by a cell of one kind and loaded by a cell of the other, and refbuf and xst8 stay straight, so that t0 and t8 keep their sides. In layout/line_combiner.tcl a crossed stage only swaps its spurs between the two lines of a pair (crossed_stages). Every spur already reaches the middle of the channel, or both sides for t4, so p and n keep the same spur and line lengths. The crossing costs no area.

The vtb track of the stage now stops past its last base drop instead of running the whole width. It no longer runs over the tap tracks, and both nets of every tap take 0.10 fF from it. The dummy's inn track, which carries t8p, is then the outermost track of the right column and sits over the supply straps, so t8p gained 0.6 fF, and after tap_trim every tap carries 114.1 to 114.3 fF against 113.6 fF before. tap_trim took five passes at 0.1 fF/um, three after the crossing and two after the vtb cut.

The vpg difference remains (3.43 against 2.56 fF), but it now falls on p at even taps and on n at odd ones. We tried to even the coupling to the combiner input's tail by running its tail track between inp and inn. This turned the 0.6 fF more on inn into 1.3 fF more on inp, so the input keeps its old tracks.

### Results

Extraction at tt, line bench duty deck (band 3 at 0.569 V). The per-stage delays are the mean spacing of the tap's differential crossings from those of the tap before it, over the six measured periods.

| Stage | Straight, rise − fall (ps) | Crossed, rise − fall (ps) | Crossed with vtb cut, rise (ps) | fall (ps) | rise − fall (ps) | Schematic, rise − fall (ps) |
|---|---|---|---|---|---|---|
| xst1 | 1.64 | −0.76 | 156.39 | 156.66 | −0.27 | 0.49 |
| xst2 | 1.47 | 1.24 | 156.37 | 154.83 | 1.54 | 0.43 |
| xst3 | 1.63 | −0.44 | 156.08 | 156.45 | −0.37 | 0.66 |
| xst4 | 1.27 | 1.36 | 157.00 | 155.31 | 1.69 | 0.60 |
| xst5 | 1.83 | −0.11 | 155.72 | 156.31 | −0.59 | 0.54 |
| xst6 | 2.63 | 1.86 | 156.51 | 154.90 | 1.61 | 0.47 |
| xst7 | 2.50 | −0.34 | 156.29 | 156.65 | −0.36 | 0.85 |
| xst8 | 2.51 | 2.00 | 157.69 | 156.05 | 1.64 | 0.68 |

The schematic column comes from the same deck with the schematic block and even tap capacitors, and is a scratch run, not a bench figure.

| Tap duty (%) | t0 | t1 | t2 | t3 | t4 | t5 | t6 | t7 | t8 | tap_duty_error_pct |
|---|---|---|---|---|---|---|---|---|---|---|
| straight, tt | 50.283 | 50.153 | 50.035 | 49.895 | 49.794 | 49.647 | 49.437 | 49.214 | 49.014 | 1.486 |
| straight, ss | 50.310 | 50.150 | 50.033 | 49.899 | 49.800 | 49.668 | 49.470 | 49.245 | 49.029 | 1.471 |
| straight, ff | 50.296 | 50.190 | 50.100 | 49.955 | 49.805 | 49.679 | 49.466 | 49.285 | 49.090 | 1.410 |
| crossed, tt | 50.310 | 50.371 | 50.272 | 50.297 | 50.188 | 50.197 | 50.048 | 50.053 | 49.894 | 0.606 |
| crossed with vtb cut, tt | 50.331 | 50.353 | 50.230 | 50.249 | 50.114 | 50.161 | 50.033 | 50.039 | 49.908 | 0.592 |
| crossed with vtb cut, ss | 50.356 | 50.378 | 50.272 | 50.288 | 50.168 | 50.222 | 50.073 | 50.074 | 49.969 | 0.531 |
| crossed with vtb cut, ff | 50.332 | 50.360 | 50.251 | 50.271 | 50.108 | 50.192 | 50.046 | 50.098 | 49.966 | 0.534 |

The part of the cell now cancels in pairs. At tt the straight stages read 1.5 to 1.7 ps and the crossed ones −0.6 to −0.3 ps. Their mean, about 0.6 ps a stage, is the schematic's own difference. refbuf stays straight, so its cell part still sets t0 about 0.15 % below the schematic's 50.48 %. The scratch deck with even mn and mp couplings puts t0 at 50.46 % and the error at 0.47 %, so evening mp's coupling to the tail inside the cell is what is left to gain. Running the tail track between mn and mp did even it (3.11 against 2.91 fF), but mp then lay beside vcc and took 4.8 fF more than mn, and the mn to mp capacitance fell from 2.08 to 0.53 fF, which moves the pre-stage pole, so that drawing was not kept.

Tap capacitance of the extraction at tt, where ground is every capacitance of the net except that to its partner and the load is the total plus p to n:

| Tap | p to ground (fF) | n to ground (fF) | p to n (fF) | vpg, p and n (fF) | vtb, p and n (fF) | Load p (fF) | Load n (fF) |
|---|---|---|---|---|---|---|---|
| t0 | 58.1 | 58.1 | 28.04 | 3.43, 2.56 | 0.10, 0.10 | 114.20 | 114.23 |
| t1 | 58.3 | 58.2 | 27.97 | 2.56, 3.43 | 0.10, 0.10 | 114.22 | 114.16 |
| t2 | 59.5 | 59.5 | 27.35 | 3.43, 2.56 | 0.10, 0.10 | 114.22 | 114.21 |
| t3 | 58.7 | 58.8 | 27.74 | 2.56, 3.43 | 0.10, 0.10 | 114.22 | 114.27 |
| t4 | 61.5 | 61.5 | 26.37 | 3.43, 2.56 | 0.10, 0.10 | 114.22 | 114.26 |
| t5 | 62.2 | 62.1 | 26.03 | 2.56, 3.43 | 0.10, 0.10 | 114.23 | 114.19 |
| t6 | 59.7 | 59.7 | 27.27 | 3.43, 2.56 | 0.10, 0.10 | 114.22 | 114.25 |
| t7 | 60.0 | 60.0 | 27.10 | 2.56, 3.43 | 0.10, 0.10 | 114.23 | 114.18 |
| t8 | 58.0 | 57.9 | 28.13 | 3.44, 2.56 | 0.10, 0.10 | 114.23 | 114.13 |

Before the crossing every p net took 3.50 fF from vpg and 0.10 fF from vtb and every n net 2.48 and 1.59 fF, at a load of 113.64 to 113.65 fF.

| Figure | Straight | Crossed with vtb cut |
|---|---|---|
| line_combiner.area_um2 | 260,112 | 260,110 |
| CPU s: drawing, extraction, joining | 6.5, 7.0, 0.11 | 8.7, 7.6, 0.12 |
| CPU s: DRC and LVS (two runs) | 36.6, 36.9 | 29.4, 32.4 |
| CPU s: line bench at tt, ss, ff | 317, 436, 461 | 324, 394, 474 |

The combiner bench at tt without mismatch reads path_high_ps −1.39, path_error_ps 2.29, path_rms_ps 1.49 and duty_lock_pct 49.24 in 223 CPU s, against −1.43, 2.40, 1.54 and 49.21 in 231 CPU s before.

DRC and LVS pass. The planted fault tests/faults/layout_load_on_wrong_output.patch applies one line lower and fails LVS as before (132 rppd in the layout against 142), now with t0p, t1n, t2p and so on each lacking an rppd end.

Runs, with build/layout_work/titdll_dev.toml a copy of signoff/titdll.toml whose line_combiner layout and extracted paths point into build/layout_work:

    LAYOUT_OUT=build/layout_work/layout magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/line_combiner.tcl < /dev/null
    signoff extract build/layout_work/line_combiner.toml line_combiner -D extracted= --to build/layout_work/extracted --out build/layout_work/signoff_extract
    tclsh layout/extraction.tcl build/layout_work/extracted/line_combiner.spice build/layout_work/layout/line_combiner.spice
    tclsh layout/tap_trim.tcl build/layout_work/layout/line_combiner.spice "CURRENT TAP_TRIM" 0.1
    signoff run build/layout_work/line_combiner.toml --only drc,lvs --out build/layout_work/signoff
    signoff sim build/layout_work/titdll_dev.toml line --corner tt --out build/layout_work/runs/line_tt
