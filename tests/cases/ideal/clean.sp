* Vcc, Iref and Rload below are words in comments and not elements
.subckt cell inp inn outp outn tail vcc gnd
* load resistors, 250 mV at 150 uA
xrp vcc outn gnd rppd w=0.5u l=3u b=0
xrn vcc outp gnd rppd
+ w=0.5u l=3u b=0 ; no m=2 here, the instance is repeated
* pair
xqp outn inp tail gnd npn13G2 Nx=1
xqn outp inn tail gnd npn13G2
* comment between a card and its continuation
+ Nx=1 $ R1 a b 1k would be a comment too
xcp outp gnd cap_cmim w=7u l=7u
cw_outp outp gnd 5f
cw_outn outn gnd 5fF
.ends cell

.subckt pair_top inp inn outp outn vcc vdd gnd
xa inp inn mid_p mid_n tail vcc gnd cell
xb mid_p mid_n outp outn tail2 vcc gnd cell
xsink tail bias gnd gnd sg13_hv_nmos w=4u l=0.5u ng=2
xsink2 tail2 bias gnd gnd
+ sg13_hv_nmos w = 4u l = 0.5u ng = 2
xinv bias sel vdd gnd sg13g2_inv_1
Cw_tap mid_p gnd 20f
cw_tapn mid_n gnd 20f
.ends
