* BIAS
* The tail gates sit at vb, one 25 uA unit per 2 um of hv NMOS at l = 1 um.
.subckt combiner_bias vb vcc gnd
xr_ref vcc vb gnd rppd w=0.5u l=54u b=0 $ 28 kohm, 50 uA with vb near 1.1 V
xm_ref vb vb gnd gnd sg13_hv_nmos w=4u l=1u ng=2 $ two units at 50 uA
.ends combiner_bias

* MODE DECODE
* The mode pins are 1.2 V levels. A ratioed hv NMOS stage lifts each one to vcc, and hv inverters
* then give both polarities at full swing for the tail gate switches.
.subckt combiner_decode m0 m1 sel4 sel4b sel2 sel2b vcc gnd
xm_n1 sel4b m1 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 $ sinks 10x the pull-up at 1.14 V gate
xm_p1 sel4b gnd vcc vcc sg13_hv_pmos w=0.3u l=5u ng=1 $ 3 uA pull-up, static only when m1 is high
xm_n2 sel2b m0 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 $ NOR of m0 and m1
xm_n3 sel2b m1 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 $ NOR of m0 and m1
xm_p2 sel2b gnd vcc vcc sg13_hv_pmos w=0.3u l=5u ng=1 $ 3 uA pull-up
xm_n4 sel4 sel4b gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 $ static gate drive, minimum size
xm_p4 sel4 sel4b vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 $ static gate drive, minimum size
xm_n5 sel2 sel2b gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 $ static gate drive, minimum size
xm_p5 sel2 sel2b vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 $ static gate drive, minimum size
.ends combiner_decode

* TAIL GATE SWITCH
* gate follows vb when sel is high and is held at ground otherwise.
.subckt combiner_gate sel selb vb gate gnd
xm_pass vb sel gate gnd sg13_hv_nmos w=1u l=0.45u ng=1 $ static, carries no current
xm_off gate selb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 $ static, carries no current
.ends combiner_gate

* TAP MUX
* Selected, the tap pair drives the outputs. Deselected, the constant pair pulls outp low, so the
* XOR that follows passes its other input. The tap sees the same pair in every combiner input
* and in combiner_load.
.subckt combiner_mux inp inn outp outn gtap gconst vcc gnd
xr_p vcc outp gnd rppd w=1u l=3.6u b=0 $ 1 kohm, 250 mV at 250 uA
xr_n vcc outn gnd rppd w=1u l=3.6u b=0 $ 1 kohm, 250 mV at 250 uA
xq_p outn inp tail gnd npn13G2 Nx=1 $ 250 uA, well below the knee of one emitter
xq_n outp inn tail gnd npn13G2 Nx=1 $ 250 uA, well below the knee of one emitter
xm_tail tail gtap gnd gnd sg13_hv_nmos w=20u l=1u ng=10 $ ten units, 250 uA
xq_c0 outp vcc hold gnd npn13G2 Nx=1 $ constant 0, same device as the tap pair
xq_c1 outn hold hold gnd npn13G2 Nx=1 $ matches the collector load of xq_c0 on outn, always off
xm_hold hold gconst gnd gnd sg13_hv_nmos w=20u l=1u ng=10 $ ten units, 250 uA
cw_outp outp gnd 5f
cw_outn outn gnd 5f
.ends combiner_mux

* LEVEL SHIFT
.subckt combiner_follower inp inn outp outn vb vcc gnd
xq_p vcc inp outp gnd npn13G2 Nx=1 $ 100 uA follower
xq_n vcc inn outn gnd npn13G2 Nx=1 $ 100 uA follower
xm_p outp vb gnd gnd sg13_hv_nmos w=8u l=1u ng=4 $ four units, 100 uA
xm_n outn vb gnd gnd sg13_hv_nmos w=8u l=1u ng=4 $ four units, 100 uA
cw_outp outp gnd 5f
cw_outn outn gnd 5f
.ends combiner_follower

* GILBERT CELL
* a drives the upper quad at the vcc level, b the lower pair one Vbe down. outp = a xor b.
.subckt combiner_gilbert ap an bp bn outp outn gate gnd units=6
xq_b1 left bp tail gnd npn13G2 Nx=1 $ lower pair, one emitter below the knee
xq_b2 right bn tail gnd npn13G2 Nx=1 $ lower pair
xq_a1 outp ap left gnd npn13G2 Nx=1 $ upper quad
xq_a2 outn an left gnd npn13G2 Nx=1 $ upper quad
xq_a3 outn ap right gnd npn13G2 Nx=1 $ upper quad
xq_a4 outp an right gnd npn13G2 Nx=1 $ upper quad
xm_tail tail gate gnd gnd sg13_hv_nmos w={2e-6*units} l=1u ng={units} $ 25 uA a unit
.ends combiner_gilbert

* XOR
* Two Gilbert cells with the inputs swapped, so a and b each see one upper quad and one lower pair.
.subckt combiner_xor ap an alp aln bp bn blp bln outp outn vb vcc gnd units=6 rload=833
xr_p vcc outp gnd rppd w=1u l={(rload-60)/260*1e-6} b=0 $ swing 2 x units x 25 uA x rload
xr_n vcc outn gnd rppd w=1u l={(rload-60)/260*1e-6} b=0 $ swing 2 x units x 25 uA x rload
xg_ab ap an blp bln outp outn vb gnd combiner_gilbert units={units}
xg_ba bp bn alp aln outp outn vb gnd combiner_gilbert units={units}
cw_outp outp gnd 5f
cw_outn outn gnd 5f
.ends combiner_xor

* COMBINER
* Mode m1m0: 00 passes t0, 01 gives t0 xor t2, 10 (and 11) gives t0 xor t1 xor t2 xor t3. Every tap
* goes through one mux and two XOR levels, so the paths match in every mode.
.subckt combiner t0p t0n t1p t1n t2p t2n t3p t3n m0 m1 outp outn vcc gnd
xbias vb vcc gnd combiner_bias
xdecode m0 m1 sel4 sel4b sel2 sel2b vcc gnd combiner_decode

xg1 sel4 sel4b vb g1tap gnd combiner_gate
xg1c sel4b sel4 vb g1const gnd combiner_gate
xg2 sel2 sel2b vb g2tap gnd combiner_gate
xg2c sel2b sel2 vb g2const gnd combiner_gate

xmux0 t0p t0n a0p a0n vb gnd vcc gnd combiner_mux
xmux1 t1p t1n a1p a1n g1tap g1const vcc gnd combiner_mux
xmux2 t2p t2n a2p a2n g2tap g2const vcc gnd combiner_mux
xmux3 t3p t3n a3p a3n g1tap g1const vcc gnd combiner_mux
xshift0 a0p a0n l0p l0n vb vcc gnd combiner_follower
xshift1 a1p a1n l1p l1n vb vcc gnd combiner_follower
xshift2 a2p a2n l2p l2n vb vcc gnd combiner_follower
xshift3 a3p a3n l3p l3n vb vcc gnd combiner_follower

xxor01 a0p a0n l0p l0n a1p a1n l1p l1n x01p x01n vb vcc gnd combiner_xor units=6 rload=833
xxor23 a2p a2n l2p l2n a3p a3n l3p l3n x23p x23n vb vcc gnd combiner_xor units=6 rload=833
xshift01 x01p x01n y01p y01n vb vcc gnd combiner_follower
xshift23 x23p x23n y23p y23n vb vcc gnd combiner_follower
xxorout x01p x01n y01p y01n x23p x23n y23p y23n outp outn vb vcc gnd combiner_xor units=10 rload=600
.ends combiner

* DUMMY TAP INPUT
* One selected mux, as a combiner input sees it, for the taps that feed no XOR. The follower that loads a
* real mux changes the tap capacitance by about 0.01 fF, so it is left out.
.subckt combiner_load inp inn vcc gnd
xbias vb vcc gnd combiner_bias
xmux inp inn outp outn vb gnd vcc gnd combiner_mux
.ends combiner_load
