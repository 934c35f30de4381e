* BIAS
* The tail gates sit at vb, one 25 uA unit per 2 um of hv NMOS at l = 1 um.
.subckt combiner_bias vb vcc gnd
xr_ref vcc vb gnd rppd w=0.5u l=54u b=0 $ 28 kohm, 50 uA with vb near 1.1 V
xm_ref vb vb gnd gnd sg13_hv_nmos w=4u l=1u ng=2 $ two units at 50 uA
.ends combiner_bias

* MODE DECODE
* The mode pins are 1.2 V levels. A ratioed hv NMOS stage lifts each one to vcc, and hv gates then give
* full-swing levels for the tail gate switches: sel4 in 4x, sel2 in 2x and 4x, only2 in 2x alone.
.subckt combiner_decode m0 m1 sel4 sel4b sel2 sel2b only2 only2b vcc gnd
xm_n1 sel4b m1 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 $ sinks 10x the pull-up at 1.14 V gate
xm_p1 sel4b gnd vcc vcc sg13_hv_pmos w=0.3u l=5u ng=1 $ 3 uA pull-up, static only when m1 is high
xm_n2 sel2b m0 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 $ NOR of m0 and m1
xm_n3 sel2b m1 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 $ NOR of m0 and m1
xm_p2 sel2b gnd vcc vcc sg13_hv_pmos w=0.3u l=5u ng=1 $ 3 uA pull-up
xm_n4 sel4 sel4b gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 $ static gate drive, minimum size
xm_p4 sel4 sel4b vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 $ static gate drive, minimum size
xm_n5 sel2 sel2b gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 $ static gate drive, minimum size
xm_p5 sel2 sel2b vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 $ static gate drive, minimum size
xm_n6 only2 sel4 gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 $ NOR of sel4 and sel2b
xm_n7 only2 sel2b gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 $ NOR of sel4 and sel2b
xm_p6 only2 sel4 stack vcc sg13_hv_pmos w=1u l=0.45u ng=1 $ static gate drive, minimum size
xm_p7 stack sel2b vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 $ static gate drive, minimum size
xm_n8 only2b only2 gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 $ static gate drive, minimum size
xm_p8 only2b only2 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 $ static gate drive, minimum size
.ends combiner_decode

* TAIL GATE SWITCH
* gate follows vb when sel is high and is held at ground otherwise.
.subckt combiner_gate sel selb vb gate gnd
xm_pass vb sel gate gnd sg13_hv_nmos w=1u l=0.45u ng=1 $ static, carries no current
xm_off gate selb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 $ static, carries no current
.ends combiner_gate

* TAP INPUT
* The tap edge is slow (about 0.8 mV/ps), so the offset of this pair sets most of the combiner's share of
* an interval. Two instances a side average the kit's area mismatch, which it draws per instance whatever Nx
* is. Four or eight a side load the taps so much that band 0 stops passing the reference at low vctrl at ss
* and the lock point at ss moves to band 7 (doc/notes/combiner-tap-load.md). Every tap, t8 included, sees
* exactly this pair and its output load.
.subckt combiner_input inp inn outp outn vb vcc gnd
xr_p vcc outp gnd rppd w=1u l=3.46u b=0 $ 960 ohm, 240 mV at 250 uA
xr_n vcc outn gnd rppd w=1u l=3.46u b=0 $ 960 ohm, 240 mV at 250 uA
xq_p1 outn inp tail gnd npn13G2 Nx=1 $ one emitter, 125 uA; two instances average the area draw
xq_p2 outn inp tail gnd npn13G2 Nx=1 $ same as xq_p1
xq_n1 outp inn tail gnd npn13G2 Nx=1 $ same as xq_p1
xq_n2 outp inn tail gnd npn13G2 Nx=1 $ same as xq_p1
xm_tail tail vb gnd gnd sg13_hv_nmos w=20u l=1u ng=10 $ ten units, 250 uA
.ends combiner_input

* TAP MUX
* One of three branches carries the tail current: pair x, pair y or the constant pair, which pulls
* outp low (logic 0). Branches that a mux never selects stay in place with their tails off, so every mux
* output and every tap input carries the same devices.
.subckt combiner_mux xp xn yp yn outp outn gx gy gc vcc gnd
xr_p vcc outp gnd rppd w=1u l=4.38u b=0 $ 1.2 kohm, 240 mV at 200 uA
xr_n vcc outn gnd rppd w=1u l=4.38u b=0 $ 1.2 kohm, 240 mV at 200 uA
xq_xp outn xp tailx gnd npn13G2 Nx=1 $ one emitter at 200 uA, below its peak-fT current
xq_xn outp xn tailx gnd npn13G2 Nx=1 $ same as xq_xp
xm_x tailx gx gnd gnd sg13_hv_nmos w=16u l=1u ng=8 $ eight units, 200 uA
xq_yp outn yp taily gnd npn13G2 Nx=1 $ same as xq_xp
xq_yn outp yn taily gnd npn13G2 Nx=1 $ same as xq_xp
xm_y taily gy gnd gnd sg13_hv_nmos w=16u l=1u ng=8 $ eight units, 200 uA
xq_c0 outp vcc hold gnd npn13G2 Nx=1 $ constant 0, same device as the tap pairs
xq_c1 outn hold hold gnd npn13G2 Nx=1 $ matches the collector load of xq_c0 on outn, always off
xm_c hold gc gnd gnd sg13_hv_nmos w=16u l=1u ng=8 $ eight units, 200 uA
.ends combiner_mux

* LEVEL SHIFT
.subckt combiner_follower inp inn outp outn vb vcc gnd units=2
xq_p vcc inp outp gnd npn13G2 Nx=1 $ 25 uA a unit
xq_n vcc inn outn gnd npn13G2 Nx=1 $ 25 uA a unit
xm_p outp vb gnd gnd sg13_hv_nmos w={2e-6*units} l=1u ng={units} $ two units on the mux outputs, four after the pulse gates
xm_n outn vb gnd gnd sg13_hv_nmos w={2e-6*units} l=1u ng={units} $ same as xm_p
.ends combiner_follower

* SERIES-GATED CELL
* x drives the upper pair at the vcc level, y the lower pair one Vbe down. The tail reaches outn only
* when x and y are both high, so outp - outn follows x and y.
.subckt combiner_cell xp xn yp yn outp outn gate gnd units=4
xq_y1 mid yp tail gnd npn13G2 Nx=1 $ lower level, one emitter, switches the whole cell tail
xq_y2 outp yn tail gnd npn13G2 Nx=1 $ same as xq_y1
xq_x1 outn xp mid gnd npn13G2 Nx=1 $ upper level, one emitter, as the lower
xq_x2 outp xn mid gnd npn13G2 Nx=1 $ same as xq_x1
xm_tail tail gate gnd gnd sg13_hv_nmos w={2e-6*units} l=1u ng={units} $ 25 uA a unit
.ends combiner_cell

* AND
* Two cells with their levels swapped, so x and y each see one upper and one lower pair, and a rising
* x and a rising y reach the output through the same mix of paths.
.subckt combiner_and xp xn xlp xln yp yn ylp yln outp outn vb vcc gnd units=4 rload=1200
xr_p vcc outp gnd rppd w=1u l={(rload-60)/260*1e-6} b=0 $ swing 2 x units x 25 uA x rload
xr_n vcc outn gnd rppd w=1u l={(rload-60)/260*1e-6} b=0 $ swing 2 x units x 25 uA x rload
xc_xy xp xn ylp yln outp outn vb gnd combiner_cell units={units}
xc_yx yp yn xlp xln outp outn vb gnd combiner_cell units={units}
.ends combiner_and

* COMBINER
* Mode m1m0: 10 (and 11) gives four pulses a period, t0.!t1, t2.!t3, t4.!t5 and t6.!t7; 01 gives t0.!t2 and
* t4.!t6; 00 passes t0 through pulse gate 0 with its cut input held low. Every output edge of 2x and 4x is a
* rising tap crossing, and every tap goes through one input, one mux, one pulse gate and two OR levels.
.subckt combiner t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n m0 m1 outp outn vcc gnd
xbias vb vcc gnd combiner_bias
xdecode m0 m1 sel4 sel4b sel2 sel2b only2 only2b vcc gnd combiner_decode
xg4 sel4 sel4b vb g4 gnd combiner_gate
xg4c sel4b sel4 vb g4c gnd combiner_gate
xg2 sel2 sel2b vb g2 gnd combiner_gate
xg1 sel2b sel2 vb g1 gnd combiner_gate
xg2only only2 only2b vb g2only gnd combiner_gate

* TAP INPUTS
xin0 t0p t0n b0p b0n vb vcc gnd combiner_input
xin1 t1p t1n b1p b1n vb vcc gnd combiner_input
xin2 t2p t2n b2p b2n vb vcc gnd combiner_input
xin3 t3p t3n b3p b3n vb vcc gnd combiner_input
xin4 t4p t4n b4p b4n vb vcc gnd combiner_input
xin5 t5p t5n b5p b5n vb vcc gnd combiner_input
xin6 t6p t6n b6p b6n vb vcc gnd combiner_input
xin7 t7p t7n b7p b7n vb vcc gnd combiner_input

* MUXES
* Each buffered tap drives two mux pairs, the x pair of its own mux and the y pair of the mux one tap
* earlier, which is selected only for 2x. In 4x every mux then sees the same feedthrough from its
* unselected pair, one stage after its own crossing.
xmuxa0 b0p b0n b1p b1n a0p a0n vb gnd gnd vcc gnd combiner_mux
xmuxc0 b1p b1n b2p b2n c0p c0n g4 g2only g1 vcc gnd combiner_mux
xmuxa1 b2p b2n b3p b3n a1p a1n g4 gnd g4c vcc gnd combiner_mux
xmuxc1 b3p b3n b4p b4n c1p c1n vb gnd gnd vcc gnd combiner_mux
xmuxa2 b4p b4n b5p b5n a2p a2n g2 gnd g1 vcc gnd combiner_mux
xmuxc2 b5p b5n b6p b6n c2p c2n g4 g2only g1 vcc gnd combiner_mux
xmuxa3 b6p b6n b7p b7n a3p a3n g4 gnd g4c vcc gnd combiner_mux
xmuxc3 b7p b7n b0p b0n c3p c3n vb gnd gnd vcc gnd combiner_mux
xshifta0 a0p a0n a0lp a0ln vb vcc gnd combiner_follower
xshiftc0 c0p c0n c0lp c0ln vb vcc gnd combiner_follower
xshifta1 a1p a1n a1lp a1ln vb vcc gnd combiner_follower
xshiftc1 c1p c1n c1lp c1ln vb vcc gnd combiner_follower
xshifta2 a2p a2n a2lp a2ln vb vcc gnd combiner_follower
xshiftc2 c2p c2n c2lp c2ln vb vcc gnd combiner_follower
xshifta3 a3p a3n a3lp a3ln vb vcc gnd combiner_follower
xshiftc3 c3p c3n c3lp c3ln vb vcc gnd combiner_follower

* PULSE GATES
* p = a and not c, with the c pair wired crossed. A 156 ps pulse must reach full swing through the drawn
* wiring (about 35 fF on each p and q net), so the pulse and OR gates run twice the mux current into half
* the load; at 1.2 kohm the extracted block lost 11 ps of each pulse here and the 3.2 GHz duty fell to 41 %.
xpulse0 a0p a0n a0lp a0ln c0n c0p c0ln c0lp p0p p0n vb vcc gnd combiner_and units=8 rload=600
xpulse1 a1p a1n a1lp a1ln c1n c1p c1ln c1lp p1p p1n vb vcc gnd combiner_and units=8 rload=600
xpulse2 a2p a2n a2lp a2ln c2n c2p c2ln c2lp p2p p2n vb vcc gnd combiner_and units=8 rload=600
xpulse3 a3p a3n a3lp a3ln c3n c3p c3ln c3lp p3p p3n vb vcc gnd combiner_and units=8 rload=600
xshiftp0 p0p p0n p0lp p0ln vb vcc gnd combiner_follower units=4
xshiftp1 p1p p1n p1lp p1ln vb vcc gnd combiner_follower units=4
xshiftp2 p2p p2n p2lp p2ln vb vcc gnd combiner_follower units=4
xshiftp3 p3p p3n p3lp p3ln vb vcc gnd combiner_follower units=4

* OR TREE
* p or q is the AND of the inverted inputs with its output inverted, so a stuck tap merges pulses and
* moves the edge count.
xor01 p0n p0p p0ln p0lp p1n p1p p1ln p1lp q01n q01p vb vcc gnd combiner_and units=8 rload=600
xor23 p2n p2p p2ln p2lp p3n p3p p3ln p3lp q23n q23p vb vcc gnd combiner_and units=8 rload=600
xshiftq01 q01p q01n q01lp q01ln vb vcc gnd combiner_follower units=4
xshiftq23 q23p q23n q23lp q23ln vb vcc gnd combiner_follower units=4
xorout q01n q01p q01ln q01lp q23n q23p q23ln q23lp outn outp vb vcc gnd combiner_and units=12 rload=400
.ends combiner

* DUMMY TAP INPUT
* t8 carries this in place of a combiner input: the same input pair loaded by one selected and one
* unselected mux pair, as every tap input is in 4x.
.subckt combiner_load inp inn vcc gnd
xbias vb vcc gnd combiner_bias
xin inp inn bp bn vb vcc gnd combiner_input
xmux bp bn bp bn outp outn vb gnd gnd vcc gnd combiner_mux
.ends combiner_load
