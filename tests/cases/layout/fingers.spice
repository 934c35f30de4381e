* line_combiner, extracted by Magic
.subckt block a b vdd gnd
Rfloat0 net_1_2 0 1e15
X0 a g gnd gnd sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X1 gnd g a gnd sg13_hv_nmos ad=0.2p pd=1.2u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X2 b g gnd gnd sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X3 a g gnd gnd sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X4 vdd a b gnd rppd l=3.46u w=1u
X5 a b gnd gnd npn13g2 nx=1
Cw0 a b 1e-15
Cw1 a net_1_2 2e-15
Cw2 net_1_2 gnd 3e-15
.ends block
