.subckt stage inp inn outp outn vpg vtb vcc gnd

* PRE-STAGE
* A quarter of the output pair's current into the internal node mp/mn gives a short first pole, so the output
* pole can be short enough to settle within half a period at the same stage delay.
xp1 mn inp ptail gnd npn13G2 Nx=1                      $ two instances a side average the area draw against the tap slope
xp2 mp inn ptail gnd npn13G2 Nx=1                      $ same as xp1
xp3 mn inp ptail gnd npn13G2 Nx=1                      $ same as xp1
xp4 mp inn ptail gnd npn13G2 Nx=1                      $ same as xp1
xrp1 vcc mn gnd rppd w=1u l=28u b=0                    $ 7.33 kohm, the replica's two load units at its current
xrp2 vcc mp gnd rppd w=1u l=28u b=0                    $ same as xrp1
xmpp1 mn vpg vcc vcc sg13_hv_pmos w=12u l=0.5u ng=3    $ the replica's PMOS, so the swing is V_sw here too
xmpp2 mp vpg vcc vcc sg13_hv_pmos w=12u l=0.5u ng=3    $ same as xmpp1
xqpt ptail vtb pemit gnd npn13G2 Nx=1                  $ one master copy, x I_band / 2
xrpe pemit gnd gnd rppd w=1u l=7.5u b=0                $ 2 kohm, the master's

* OUTPUT PAIR
xq1 outn mp tail gnd npn13G2 Nx=1                      $ one emitter, below its peak-fT current at 300 uA
xq2 outp mn tail gnd npn13G2 Nx=1                      $ same as xq1

* LOADS
xrl1 vcc outn gnd rppd w=1u l=7u b=0                   $ 1.83 kohm, four times the current of the replica at a quarter of its rppd
xrl2 vcc outp gnd rppd w=1u l=7u b=0                   $ same as xrl1
xmp1 outn vpg vcc vcc sg13_hv_pmos w=48u l=0.5u ng=12  $ four replica PMOS, same fingers
xmp2 outp vpg vcc vcc sg13_hv_pmos w=48u l=0.5u ng=12  $ same as xmp1

* NODE CAPACITANCE
* The drawn tap wiring, about 80 fF a node with 28 fF of it from p to n, is the output node capacitance, so the
* stage has no capacitor of its own.

* TAIL
* Four master copies, 2 x I_band, so the tail mismatch averages over four instances.
xqt1 tail vtb emit1 gnd npn13G2 Nx=1                   $ one master copy
xre1 emit1 gnd gnd rppd w=1u l=7.5u b=0                $ 2 kohm, the master's
xqt2 tail vtb emit2 gnd npn13G2 Nx=1                   $ same as xqt1
xre2 emit2 gnd gnd rppd w=1u l=7.5u b=0                $ same as xre1
xqt3 tail vtb emit3 gnd npn13G2 Nx=1                   $ same as xqt1
xre3 emit3 gnd gnd rppd w=1u l=7.5u b=0                $ same as xre1
xqt4 tail vtb emit4 gnd npn13G2 Nx=1                   $ same as xqt1
xre4 emit4 gnd gnd rppd w=1u l=7.5u b=0                $ same as xre1
.ends stage
