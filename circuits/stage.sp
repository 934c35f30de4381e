.subckt stage inp inn outp outn vpg vtb vcc gnd

* PAIR
xq1 outn inp tail gnd npn13G2 Nx=1                     $ one emitter, far below its fT knee at 150 uA, least collector load
xq2 outp inn tail gnd npn13G2 Nx=1                     $ same as xq1

* LOADS
xrl1 vcc outn gnd rppd w=1u l=14u b=0                  $ 3.67 kohm, a quarter of R_sw, so the PMOS still conducts at the lowest tail
xrl2 vcc outp gnd rppd w=1u l=14u b=0                  $ same as xrl1
xmp1 outn vpg vcc vcc sg13_hv_pmos w=24u l=0.5u ng=6   $ rest of the tail up to 13 x 1.28 units with its gate above 1.15 V at ss
xmp2 outp vpg vcc vcc sg13_hv_pmos w=24u l=0.5u ng=6   $ same as xmp1

* NODE CAPACITANCE
* The drawn tap wiring, about 80 fF a node with 21 fF of it from p to n, loads each output as the 83 fF MIM
* and 20 fF wire estimate of the schematic did, so the stage has no capacitor of its own.

* TAIL
xqt tail vtb emit gnd npn13G2 Nx=2                     $ two emitters at 150 uA, the density of the master
xre emit gnd gnd rppd w=1u l=3.6u b=0                  $ 1 kohm, 150 mV at lock against Vbe mismatch
.ends stage
