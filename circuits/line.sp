.subckt line refp refn t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n
+ vctrl band0 band1 band2 vmid vwlo vwhi ibp vcc vdd gnd

* BIAS
xref pbias nbias vcc gnd ireference
xdac ix iband band0 band1 band2 vdd gnd banddac
xbias vctrl vmid vwlo vwhi ibp ix iband vtb vpg pbias nbias vcc gnd linebias

* STAGES
xrefbuf refp refn t0p t0n vpg vtb vcc gnd stage
xst1 t0p t0n t1p t1n vpg vtb vcc gnd stage
xst2 t1p t1n t2p t2n vpg vtb vcc gnd stage
xst3 t2p t2n t3p t3n vpg vtb vcc gnd stage
xst4 t3p t3n t4p t4n vpg vtb vcc gnd stage
xst5 t4p t4n t5p t5n vpg vtb vcc gnd stage
xst6 t5p t5n t6p t6n vpg vtb vcc gnd stage
xst7 t6p t6n t7p t7n vpg vtb vcc gnd stage
xst8 t7p t7n t8p t8n vpg vtb vcc gnd stage
xdummy t8p t8n dump dumn vpg vtb vcc gnd stage                $ gives t8 the same stage load as every other tap

* WIRE LOADS
cw_t0p t0p gnd 20f
cw_t0n t0n gnd 20f
cw_t1p t1p gnd 20f
cw_t1n t1n gnd 20f
cw_t2p t2p gnd 20f
cw_t2n t2n gnd 20f
cw_t3p t3p gnd 20f
cw_t3n t3n gnd 20f
cw_t4p t4p gnd 20f
cw_t4n t4n gnd 20f
cw_t5p t5p gnd 20f
cw_t5n t5n gnd 20f
cw_t6p t6p gnd 20f
cw_t6n t6n gnd 20f
cw_t7p t7p gnd 20f
cw_t7n t7n gnd 20f
cw_t8p t8p gnd 20f
cw_t8n t8n gnd 20f
cw_refp refp gnd 5f
cw_refn refn gnd 5f
cw_dump dump gnd 5f
cw_dumn dumn gnd 5f
cw_vpg vpg gnd 5f
cw_vtb vtb gnd 5f
cw_ix ix gnd 5f
cw_iband iband gnd 5f
.ends line
