* Test input of line::view: a few devices and wiring capacitors of each level of an extracted line_combiner,
* with the net and instance names that Magic gives the drawn block. Written for tests/line.test.
.subckt line_combiner refp refn t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n vpg vtb
+ m0 m1 outp outn vcc gnd
X1 vcc t1n gnd rppd l=14u w=1u
Xst1_xq1 t1n t0p xst1_tail gnd npn13g2 nx=1
Xcomb_xin0_xq_p1 xcomb_b0n t0p xcomb_xin0_tail gnd npn13g2 nx=1
X2 vcc xcomb_b0p gnd rppd l=3.46u w=1u
Xcomb_xmuxa0_xq_xp xcomb_a0n xcomb_b0p xcomb_xmuxa0_tailx gnd npn13g2 nx=1
Xcomb_xshifta0_xq_p vcc xcomb_a0p xcomb_a0lp gnd npn13g2 nx=1
X3 xcomb_a0lp xcomb_vb gnd gnd sg13_hv_nmos w=4u l=1u ng=2 pre_layout=0
Xcomb_xpulse0_xc_xy_xq_x1 xcomb_p0n xcomb_a0p xcomb_xpulse0_xc_xy_mid gnd npn13g2 nx=1
X4 vcc xcomb_p0p gnd rppd l=2.08u w=1u
Xcomb_xor01_xc_xy_xq_x1 xcomb_q01p xcomb_p0n xcomb_xor01_xc_xy_mid gnd npn13g2 nx=1
Xcomb_xorout_xc_xy_xq_x1 outn xcomb_q01lp xcomb_xorout_xc_xy_mid gnd npn13g2 nx=1
X5 vcc outp gnd rppd l=1.31u w=1u
Xcload8_xq1 xcload8_outn t8p xcload8_tail gnd npn13g2 nx=1
Cw0 t1n gnd 5.0e-15
Cw1 xcomb_b0p t0p 1.2e-16
Cw2 t2p xcomb_p0p 3.0e-16
Cw3 xcomb_a0lp xcomb_p0n 2.0e-16
Cw4 xcomb_q01p t3n 4.0e-17
Cw5 outp outn 2.0e-16
.ends line_combiner
