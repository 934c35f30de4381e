.subckt line_combiner refp refn t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n vpg vtb
+ m0 m1 outp outn vcc gnd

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

* COMBINER
xcomb t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n m0 m1 outp outn vcc gnd combiner
xcload8 t8p t8n vcc gnd combiner_load                          $ gives t8 the same combiner load as every other tap
.ends line_combiner
