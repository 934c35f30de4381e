* stage with a bias source planted in it
.subckt stage_v inp inn outp outn vcc gnd
xrp vcc outn gnd rppd w=0.5u l=3u b=0
xrn vcc outp gnd rppd w=0.5u l=3u b=0
xqp outn inp tail gnd npn13G2 Nx=1
xqn outp inn tail gnd npn13G2 Nx=1
xsink tail bias gnd gnd sg13_hv_nmos w=4u l=0.5u ng=2
* bias
vbias bias gnd
+ dc 0.7
.ends
