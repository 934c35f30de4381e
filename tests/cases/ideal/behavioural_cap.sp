* wire load named as one but made voltage dependent
.subckt tap_load tp tn vcc gnd
xrp vcc tn gnd rppd w=0.5u l=3u b=0
xrn vcc tp gnd rppd w=0.5u l=3u b=0
cw_tn tn gnd 20f

cw_tp tp gnd
+ C = '20f * (1 + 0.1 * v(tp))'
.ends
