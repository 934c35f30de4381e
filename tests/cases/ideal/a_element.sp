* enable retime done by a digital code model
.subckt retime en clk q vdd gnd
xff en clk rst q qn vdd gnd sg13g2_dfrbp_1
xtie rst vdd gnd sg13g2_tiehi

aretime [en] [q_fast] buffer_model
.ends
