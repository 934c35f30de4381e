* two cells that the clean case defines
.subckt chain inp inn outp outn vcc vdd gnd
xa inp inn mid_p mid_n vcc vdd gnd pair_top
xb mid_p mid_n outp outn vcc vdd gnd pair_top
.ends
