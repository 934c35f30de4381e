* wire load larger than 20 fF
.subckt tap_net tp tn gnd
cw_tn tn gnd 20f
xcmim tp gnd cap_cmim w=7u l=7u
* tap net
cw_tp tp gnd
+ 0.05p
.ends
