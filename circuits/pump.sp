* REPLICA AMPLIFIER CELL
* Complementary input pairs folded into one cascoded summing branch, so the cell works from
* either rail and its output swings from about 0.3 V to vdd - 0.3 V. size scales every device
* and current, as that many cells in parallel would.
.subckt pump_ota inp inn out vbp vbn vcp vcn vdd gnd size=1

* NMOS INPUT PAIR
xnt ntail vbn gnd gnd sg13_lv_nmos w={1.5u*size} l=0.5u ng={1*size} ; 1/4 of the bias diode, 4.7 uA at 150 uA ibias
xn1 foldp1 inp ntail gnd sg13_lv_nmos w={8u*size} l=0.5u ng={2*size} ; wide pair in weak inversion
xn2 foldp2 inn ntail gnd sg13_lv_nmos w={8u*size} l=0.5u ng={2*size} ; matches xn1

* PMOS INPUT PAIR
xpt ptail vbp vdd vdd sg13_lv_pmos w={3u*size} l=0.5u ng={1*size} ; 1/32 of the ibias diode, 4.7 uA at 150 uA ibias
xp1 foldn1 inp ptail vdd sg13_lv_pmos w={8u*size} l=0.5u ng={2*size} ; wide pair in weak inversion
xp2 foldn2 inn ptail vdd sg13_lv_pmos w={8u*size} l=0.5u ng={2*size} ; matches xp1

* TOP SOURCES AND CASCODES
xps1 foldp1 vbp vdd vdd sg13_lv_pmos w={9u*size} l=1u ng={2*size} ; 1.5 x a tail, never starved by xn1
xps2 foldp2 vbp vdd vdd sg13_lv_pmos w={9u*size} l=1u ng={2*size} ; matches xps1
xpc1 mirror vcp foldp1 vdd sg13_lv_pmos w={16u*size} l=1u ng={4*size} ; cascode
xpc2 out vcp foldp2 vdd sg13_lv_pmos w={16u*size} l=1u ng={4*size} ; cascode

* BOTTOM MIRROR AND CASCODES
xnc1 mirror vcn foldn1 gnd sg13_lv_nmos w={8u*size} l=1u ng={2*size} ; cascode
xnc2 out vcn foldn2 gnd sg13_lv_nmos w={8u*size} l=1u ng={2*size} ; cascode
xnm1 foldn1 mirror gnd gnd sg13_lv_nmos w={8u*size} l=1u ng={2*size} ; wide-swing mirror input
xnm2 foldn2 mirror gnd gnd sg13_lv_nmos w={8u*size} l=1u ng={2*size} ; matches xnm1

.ends pump_ota

.subckt pump up upb dn dnb hold vctrl vmid ibias vdd gnd

* BIAS
xpbias ibias ibias vdd vdd sg13_lv_pmos w=96u l=0.5u ng=24 ; keeps ibias at 0.57 V or more at 305 uA, ss
xpcopy nbias ibias vdd vdd sg13_lv_pmos w=12u l=0.5u ng=3 ; ibias/8
xnbias nbias nbias gnd gnd sg13_lv_nmos w=6u l=0.5u ng=2 ; unit of the sinks
xcnbias nbias gnd cap_cmim w=14u l=14u ; filters the sink gate

* CASCODE GATES
* Fed from vdd through a resistor ratio, so the fold nodes stay near 0.15 to 0.2 V at any ibias.
xrcasn1 vdd vcn gnd rppd w=0.5u l=192u ; about 6 uA
xncasn vcn vcn casn gnd sg13_lv_nmos w=8u l=1u ng=2 ; same as the nmos cascodes
xrcasn2 casn gnd gnd rppd w=0.5u l=48u ; 1/4 of xrcasn1
xrcasp1 vcp gnd gnd rppd w=0.5u l=144u ; about 4 uA
xpcasp vcp vcp casp vdd sg13_lv_pmos w=16u l=1u ng=4 ; same as the pmos cascodes
xrcasp2 vdd casp gnd rppd w=0.5u l=48u ; 1/3 of xrcasp1

* SWITCH DRIVE
* Every PFD phase is buffered here, so the PFD sees four equal small loads and the switch gates
* get fast edges. The main switches take balanced buffers of upb and dn. The dummy switches
* take skewed buffers of up and dnb that turn the dummy off late and on early, so each pair
* overlaps at both edges for a skew of a few ps between a phase and its complement, and the
* current moves at the middle of the overlap. The source node then carries no stored charge.
xpa1 upb1 upb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; PFD load
xna1 upb1 upb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ; equal rise and fall with xpa1
xpa2 upgate upb1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 ; main pmos gate, balanced
xna2 upgate upb1 gnd gnd sg13_lv_nmos w=6u l=0.13u ng=2 ; equal rise and fall with xpa2
xpb1 up1 up vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; PFD load
xnb1 up1 up gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ; same as xna1
xpb2 updrv up1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; dummy pmos gate, slow off
xnb2 updrv up1 gnd gnd sg13_lv_nmos w=8u l=0.13u ng=4 ; fast on
xpc1 dn1 dn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; PFD load
xnc1 dn1 dn gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ; same as xna1
xpc2 dngate dn1 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2 ; main nmos gate, sized to centre UP and DN charge
xnc2 dngate dn1 gnd gnd sg13_lv_nmos w=5.5u l=0.13u ng=1 ; early fall, centres the charge over the current range
xpe1 dnb1 dnb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; PFD load
xne1 dnb1 dnb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ; same as xna1
xpe2 dndrv dnb1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; dummy nmos gate, fast on
xne2 dndrv dnb1 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ; slow off

* MAIN SOURCE, SINK AND STEERING
* I_cp = ibias. At ss with vctrl at vwhi the source and its switch share 0.29 V, so the source is
* wide for its current and its saturation voltage sits near the weak-inversion floor of about 0.15 V.
* The short length halves the width, and so the drain capacitance that carries charge into vctrl
* whenever the dummy node lags vctrl.
xpsrc srcp vbmain vdd vdd sg13_lv_pmos w=192u l=0.25u ng=48 ; 35 mV above saturation at 305 uA, ss, vwhi
xpup vctrl upgate srcp srcp sg13_lv_pmos w=16u l=0.13u ng=8 ; own well, no body effect
xpdum dummy updrv srcp srcp sg13_lv_pmos w=16u l=0.13u ng=8 ; same as xpup
xndn vctrl dngate srcn gnd sg13_lv_nmos w=8u l=0.13u ng=8 ; dn switch
xndum dummy dndrv srcn gnd sg13_lv_nmos w=8u l=0.13u ng=8 ; same as xndn
xnsnk srcn nbias gnd gnd sg13_lv_nmos w=48u l=0.5u ng=16 ; 8 x xnbias, ibias

* CHARGE CANCELLATION
* Driven by the dummy gates, each takes back from vctrl about the channel charge that its main switch
* leaves there when it turns off.
xpcan vctrl updrv vctrl vctrl sg13_lv_pmos w=16u l=0.13u ng=8 ; as xpup, own well, trimmed on the charge at vwhi
xncan vctrl dndrv vctrl gnd sg13_lv_nmos w=6u l=0.13u ng=6 ; 3/4 of xndn, trimmed on the net charge

* REPLICA BRANCH
* An eighth of the main branch with its switches held on.
xprsrc repp vbrep vdd vdd sg13_lv_pmos w=24u l=0.25u ng=6 ; 1/8 of xpsrc
xprsw rep gnd repp repp sg13_lv_pmos w=2u l=0.13u ng=1 ; 1/8 of xpup
xnrsw rep vdd repn gnd sg13_lv_nmos w=1u l=0.13u ng=1 ; 1/8 of xndn
xnrsnk repn nbias gnd gnd sg13_lv_nmos w=6u l=0.5u ng=2 ; 1/8 of xnsnk

* REPLICA AMPLIFIER
* The replica source is the second stage of this loop, so a Miller capacitor across it
* splits the poles. The resistor in series cancels the right half-plane zero.
xarep rep vctrl vbrep ibias nbias vcp vcn vdd gnd pump_ota ; about 24 uA at 150 uA ibias
xrmil vbrep miller gnd rppd w=1u l=8u ; about 1/gm of xprsrc at 38 uA
xcmil miller rep cap_cmim w=18u l=18u ; 0.5 pF, unity gain near 30 MHz
xrfilt vbrep vbmain gnd rppd w=0.5u l=48u ; keeps the main source gate out of the loop
xcfilt vdd vbmain cap_cmim w=10u l=10u ; main source gate filter

* DUMMY NODE BUFFER
xadum vctrl dummy dummy ibias nbias vcp vcn vdd gnd pump_ota size=4 ; follower, fast for the sign after 0.4 T
xcdum dummy gnd cap_cmim w=12.9u l=12.9u ; 0.25 pF, small for a fast follower, which keeps 64 deg of margin

* HOLD
* The vmid follower runs only while hold is high. Its bias gates are switched to the rails
* otherwise, which saves its 24 uA in normal operation.
xinvh holdb hold vdd gnd sg13g2_inv_1 ; local complement of hold
xnhbp hbp hold ibias gnd sg13_lv_nmos w=1u l=0.13u ng=1 ; passes the pmos bias while hold
xphbp hbp holdb ibias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; passes the pmos bias while hold
xphoff hbp hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; pmos tails off otherwise
xnhbn hbn hold nbias gnd sg13_lv_nmos w=1u l=0.13u ng=1 ; passes the nmos bias while hold
xphbn hbn holdb nbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; passes the nmos bias while hold
xnhoff hbn holdb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ; nmos tails off otherwise
xamid vmid hmid hmid hbp hbn vcp vcn vdd gnd pump_ota ; follower, draws no current from vmid
xnhold vctrl hold hmid gnd sg13_lv_nmos w=1u l=0.13u ng=1 ; hold switch
xphold vctrl holdb hmid vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; hold switch

* LOOP CAPACITOR
xcloop vctrl gnd cap_cmim w=30.5u l=30.5u ; 1.4 pF, the idle node holds 1.54 pF, half of the former 3.06 pF

.ends pump
