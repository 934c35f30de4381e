.subckt line_combiner refp refn t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n vpg vtb
+ m0 m1 outp outn vcc gnd
X1 vcc t1n gnd rppd l=14u w=1u
Xst1_xq1 t1n t0p xst1_tail gnd npn13g2 nx=1
Xst1_xqt xst1_tail vtb xst1_emit gnd npn13g2 nx=2
Xst1_xmp1 t1n vpg vcc vcc sg13_hv_pmos w=24u l=0.5u ng=6 pre_layout=0
X2 vcc xcomb_b0p gnd rppd l=3.46u w=1u
X3 vcc outp gnd rppd l=2.85u w=1u
Xcomb_xmuxa0_xq_xp xcomb_a0n xcomb_b0p xcomb_xmuxa0_tailx gnd npn13g2 nx=1
Xcomb_xsel m0 m1 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
Xcload8_xq1 xcload8_outn t8p xcload8_tail gnd npn13g2 nx=1
Cw0 t1n gnd 5.0e-15
Cw1 xcomb_b0p t0p 1.2e-16
Cw2 xcomb_a0n xst1_tail 3.0e-17
Cw3 outp outn 2.0e-16
Cw4 t1n t1p 1.5e-15
.ends line_combiner
