* parallel tail devices by m= on an own subcircuit
.subckt tail_unit d g gnd
xn d g gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1
.ends tail_unit

.subckt tail d g gnd
xu1 d g gnd tail_unit
xu2 d g gnd tail_unit
xu3 d g gnd tail_unit
xu4 d g gnd tail_unit
* four more units
xu5 d g gnd
+ tail_unit
+ m = 4
.ends tail
