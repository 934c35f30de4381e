* line loaded as a compiled Verilog-A module
.osdi line_model.osdi
.subckt line_va refp refn t0p t0n vcc gnd
xrp vcc t0n gnd rppd w=0.5u l=3u b=0
xrn vcc t0p gnd rppd w=0.5u l=3u b=0
.ends
