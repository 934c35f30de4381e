* tail current made by a behavioural source
.subckt stage_b inp inn outp outn vctrl vcc gnd
xrp vcc outn gnd rppd w=0.5u l=3u b=0
xrn vcc outp gnd rppd w=0.5u l=3u b=0
xqp outn inp tail gnd npn13G2 Nx=1
xqn outp inn tail gnd npn13G2 Nx=1
cw_tail tail gnd 5f

* tail
Btail tail gnd I = {150u * (1 + 0.4 * (v(vctrl) - 0.6))}
.ends
