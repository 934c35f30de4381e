.subckt linebias vctrl vmid vwlo vwhi ibp ix iband vtb vpg pbias nbias vcc gnd

* V2I
* x I_v = fixed share + the vmid side of the pair, 2.5 I_u at vmid, into the band DAC at ix.
xpt vt pbias vcc vcc sg13_hv_pmos w=14u l=2u ng=7          $ tail, seven 2 um fingers, 0.56 of I_v steered
xm1 gnd vctrl s1 s1 sg13_hv_pmos w=40u l=0.5u ng=4          $ weak inversion, own well so the body does not add to the degeneration
xm2 ix vmid s2 s2 sg13_hv_pmos w=40u l=0.5u ng=4            $ same as xm1, output side
xrs1 vt s1 gnd rppd w=1u l=14u b=0                         $ 3.67 kohm, with the pair gm 1.2 / V at vmid
xrs2 vt s2 gnd rppd w=1u l=14u b=0                         $ same as xrs1
xpf ix pbias vcc vcc sg13_hv_pmos w=18u l=2u ng=9           $ nine fingers fixed, x = 0.72 to 1.28

* VMID
* vmid = 0.42 Vbe + I_u (17.8 k || 25.2 k), flat within 12 mV over temperature
xpm1 vbe pbias vcc vcc sg13_hv_pmos w=10u l=2u ng=2        $ one unit into the diode
xqm vbe vbe gnd gnd npn13G2 Nx=1                           $ one emitter, Vbe near 0.73 V at 27 C
xrm1 vbe vmid gnd rppd w=1u l=69u b=0                      $ 17.8 kohm, Vbe share
xrm2 vmid gnd gnd rppd w=1u l=98u b=0                      $ 25.2 kohm, PTAT share with xpm2
xpm2 vmid pbias vcc vcc sg13_hv_pmos w=10u l=2u ng=2       $ one unit, PTAT injection
xcm vmid gnd cap_cmim w=20u l=20u                          $ 0.6 pF against hold charge and noise

* WINDOW THRESHOLDS
xpw vwhi pbias vcc vcc sg13_hv_pmos w=10u l=2u ng=2        $ one unit down the string
xrwh vwhi vmid gnd rppd w=1u l=41.5u b=0                   $ 10.7 kohm, 0.7 V_lin, 175 mV at 27 C
xrwl vmid vwlo gnd rppd w=1u l=41.5u b=0                   $ same as xrwh
xnw vwlo nbias gnd gnd sg13_hv_nmos w=8u l=2u ng=2         $ one unit back out, so vmid carries none of it

* SWING REFERENCE
xrsw1 vcc sw1 gnd rppd w=1u l=14u b=0                      $ four load units, V_sw = I_u R_sw
xrsw2 sw1 sw2 gnd rppd w=1u l=14u b=0                      $ same as xrsw1
xrsw3 sw2 sw3 gnd rppd w=1u l=14u b=0                      $ same as xrsw1
xrsw4 sw3 vsw gnd rppd w=1u l=14u b=0                      $ same as xrsw1
xnsw vsw nbias gnd gnd sg13_hv_nmos w=8u l=2u ng=2         $ one unit

* REPLICA HALF STAGE, HALF SCALE
xrr1 vcc rr gnd rppd w=1u l=14u b=0                        $ two load units in series
xrr2 rr vrep gnd rppd w=1u l=14u b=0                       $ same as xrr1
xmpr vrep vpg vcc vcc sg13_hv_pmos w=12u l=0.5u ng=3       $ half of a stage load PMOS, same fingers
xqr vrep vcc er gnd npn13G2 Nx=1                           $ the on side of a pair, base at the high level
xqrt er vtb ert gnd npn13G2 Nx=1                           $ half a stage tail
xrrt ert gnd gnd rppd w=1u l=7.5u b=0                      $ 2 kohm, twice a tail's

* REPLICA AMPLIFIER
* vrep below vsw pulls vpg down, which opens the loads until the low level sits V_sw below vcc.
xqf1 vcc vrep f1 gnd npn13G2 Nx=1                          $ follower, one Vbe down into the pair's range
xqf2 vcc vsw f2 gnd npn13G2 Nx=1                           $ same as xqf1
xnf1 f1 nbias gnd gnd sg13_hv_nmos w=8u l=2u ng=2          $ one unit
xnf2 f2 nbias gnd gnd sg13_hv_nmos w=8u l=2u ng=2          $ one unit
xqa vpg f2 ae gnd npn13G2 Nx=1                             $ 65 uA, gm 2.6 mS sets the crossover against the gate load
xqb pd f1 ae gnd npn13G2 Nx=1                              $ same as xqa
xnat ae nbias gnd gnd sg13_hv_nmos w=64u l=2u ng=16        $ eight units
xpa vpg pd vcc vcc sg13_hv_pmos w=16u l=0.5u ng=4          $ low Vsg keeps xqb out of saturation at ss
xpb pd pd vcc vcc sg13_hv_pmos w=16u l=0.5u ng=4           $ same as xpa

* TAIL MASTER
xpd iband iband vcc vcc sg13_hv_pmos w=16u l=0.5u ng=4     $ x I_band / 2 from the band DAC, short for the speed of iband
xpmm vtb iband vcc vcc sg13_hv_pmos w=16u l=0.5u ng=4      $ 1:1 into the master
xqmt vtb vtb emt gnd npn13G2 Nx=1                          $ half a tail at the tails' density
xrmt emt gnd gnd rppd w=1u l=7.5u b=0                      $ 2 kohm, twice a tail's

* PUMP BIAS SINK
xpib ni iband vcc vcc sg13_hv_pmos w=4u l=0.5u ng=1        $ a quarter of xpd, x I_band / 8
xnib ni ni gnd gnd sg13_hv_nmos w=16u l=2u ng=4            $ four 4 um fingers
xnib1 ibp ni gnd gnd sg13_hv_nmos w=32u l=2u ng=8          $ eight times xnib in all, x I_band, long for flat current from 0.5 V to vdd
xnib2 ibp ni gnd gnd sg13_hv_nmos w=32u l=2u ng=8          $ same as xnib1
xnib3 ibp ni gnd gnd sg13_hv_nmos w=32u l=2u ng=8          $ same as xnib1
xnib4 ibp ni gnd gnd sg13_hv_nmos w=32u l=2u ng=8          $ same as xnib1
.ends linebias
