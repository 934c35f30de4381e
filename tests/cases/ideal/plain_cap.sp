* output capacitor that is not a wire load and not a kit MIM
.subckt out_load outp outn gnd
cw_outp outp gnd 5f
cw_outn outn gnd 5f
xcmim outp gnd cap_cmim w=7u l=7u

cload outn gnd 85f
.ends
