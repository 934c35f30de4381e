.subckt line refp refn t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n
+ vctrl band0 band1 band2 vmid vwlo vwhi ibp m0 m1 combp combn vcc vdd gnd

* BIAS
xref pbias nbias vcc gnd ireference
xdac ix iband band0 band1 band2 vdd gnd banddac
xbias vctrl vmid vwlo vwhi ibp ix iband vtb vpg pbias nbias vcc gnd linebias

* LINE AND COMBINER
xlc refp refn t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n vpg vtb m0 m1 combp combn
+ vcc gnd line_combiner

* WIRE LOADS
* The drawn block carries its own wiring in its extraction, so only the nets that leave it are estimated here:
* the converter side of every tap (a real converter on t0, t3 and t8, a dummy on the others, each with the
* same run so that every tap keeps the same load), the reference input, the combiner output and the bias nets.
cw_t0p t0p gnd 5f
cw_t0n t0n gnd 5f
cw_t1p t1p gnd 5f
cw_t1n t1n gnd 5f
cw_t2p t2p gnd 5f
cw_t2n t2n gnd 5f
cw_t3p t3p gnd 5f
cw_t3n t3n gnd 5f
cw_t4p t4p gnd 5f
cw_t4n t4n gnd 5f
cw_t5p t5p gnd 5f
cw_t5n t5n gnd 5f
cw_t6p t6p gnd 5f
cw_t6n t6n gnd 5f
cw_t7p t7p gnd 5f
cw_t7n t7n gnd 5f
cw_t8p t8p gnd 5f
cw_t8n t8n gnd 5f
cw_refp refp gnd 5f
cw_refn refn gnd 5f
cw_combp combp gnd 20f                                         $ the longer run to outbuf and div8
cw_combn combn gnd 20f
cw_vpg vpg gnd 5f
cw_vtb vtb gnd 5f
cw_ix ix gnd 5f
cw_iband iband gnd 5f
.ends line
