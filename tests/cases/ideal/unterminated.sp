* second subcircuit left open
.subckt half_a a b gnd
xr a b gnd rppd w=0.5u l=3u b=0
.ends half_a

* half b
.subckt half_b a b gnd
xr a b gnd rppd w=0.5u l=3u b=0
.ends half_b
.subckt half_c a b gnd
xr a b gnd rppd w=0.5u l=3u b=0
