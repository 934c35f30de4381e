* instance of a cell that is defined nowhere in the set
.subckt late_tap in out vdd gnd
xr1 in mid gnd rppd w=0.5u l=3u b=0
xr2 mid gnd gnd rppd w=0.5u l=3u b=0

xd mid out vdd gnd ideal_delay
.ends
