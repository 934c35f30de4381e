.subckt linebias vctrl vmid vsearch vwlo vwhi ibp ix iband vtb vpg pbias nbias vcc gnd

* V2I
* x I_v = fixed share + the vmid side of the pair, 2.5 I_u at vmid, into the band DAC at ix.
xpt vt pbias vcc vcc sg13_hv_pmos w=13.36u l=2u ng=7       $ tail, 0.53 of I_v steered, so that a settled line tunes under 30 % at ff
xm1 gnd vctrl s1 s1 sg13_hv_pmos w=40u l=0.5u ng=4          $ weak inversion, own well so the body does not add to the degeneration
xm2 ix vmid s2 s2 sg13_hv_pmos w=40u l=0.5u ng=4            $ same as xm1, output side
xrs1 vt s1 gnd rppd w=1u l=14u b=0                         $ 3.67 kohm, with the pair gm 1.2 / V at vmid
xrs2 vt s2 gnd rppd w=1u l=14u b=0                         $ same as xrs1
xpf ix pbias vcc vcc sg13_hv_pmos w=18.32u l=2u ng=9        $ fixed share, x = 0.73 to 1.27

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
xrwl1 vmid vsearch gnd rppd w=1u l=20.63u b=0              $ half of xrwh, so vsearch sits at x = 0.93
xrwl2 vsearch vwlo gnd rppd w=1u l=20.63u b=0              $ same as xrwl1
xnw vwlo nbias gnd gnd sg13_hv_nmos w=8u l=2u ng=2         $ one unit back out, so vmid carries none of it

* SWING REFERENCE
xrsw1 vcc sw1 gnd rppd w=1u l=10.64u b=0                  $ four units, V_sw = I_u R_sw, 190 mV at 27 C for T/8 a stage
xrsw2 sw1 sw2 gnd rppd w=1u l=10.64u b=0                  $ same as xrsw1
xrsw3 sw2 sw3 gnd rppd w=1u l=10.64u b=0                  $ same as xrsw1
xrsw4 sw3 vsw gnd rppd w=1u l=10.64u b=0                  $ same as xrsw1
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
xqa vpg f2 ae gnd npn13G2 Nx=1                             $ 130 uA, gm 5 mS sets the crossover against the gate load
xqb pd f1 ae gnd npn13G2 Nx=1                              $ same as xqa
xnat ae nbias gnd gnd sg13_hv_nmos w=128u l=2u ng=32       $ sixteen units, for the gates of ten two-pole stages
xpa vpg pd vcc vcc sg13_hv_pmos w=16u l=0.5u ng=4          $ low Vsg keeps xqb out of saturation at ss
xpb pd pd vcc vcc sg13_hv_pmos w=16u l=0.5u ng=4           $ same as xpa

* TAIL MASTER
* vtb carries the bases of fifty tail copies, about 0.9 pF, which put a pole near 60 MHz on the degenerated
* master alone at band 0 and ss. A follower drives vtb, and the master's collector node is compensated.
xpd iband iband vcc vcc sg13_hv_pmos w=16u l=0.5u ng=4     $ x I_band / 2 from the band DAC, short for the speed of iband
xpmm vtbc iband vcc vcc sg13_hv_pmos w=16u l=0.5u ng=4     $ 1:1 into the master
xqmt vtbc vtb emt gnd npn13G2 Nx=1                         $ one tail copy
xrmt emt gnd gnd rppd w=1u l=7.5u b=0                      $ 2 kohm, a tail copy's
xqh vcc vtbc vtb gnd npn13G2 Nx=1                          $ follower, about 15 times the gm of the degenerated master
xnh vtb nbias gnd gnd sg13_hv_nmos w=32u l=2u ng=8         $ four units, well above the tails' base current
xch vtbc gnd cap_cmim w=8.16u l=8.16u                      $ 0.1 pF, no peaking from vctrl to vpg at band 0 and ss

* PUMP BIAS SINK
* The line's gain (dD/dv)/D falls towards both window edges, most at vwlo and at 125 C. Two pairs in
* weak inversion add pump current there, so the loop bandwidth holds over the window. Their tails are
* copies of iband and their steering width is a few n kT/q, so the shape follows the band and the window.
* The reference gates sit behind RC filters: the pair sources follow vctrl, and through the gate
* capacitance they moved vwhi, vsearch and so vmid, which cut the vctrl bandwidth by 14 %.
xpib ni iband vcc vcc sg13_hv_pmos w=2.6u l=0.5u ng=1         $ 0.65 x I_band at ibp in every band
xpta ta iband vcc vcc sg13_hv_pmos w=2.6u l=0.5u ng=1         $ same as xpib, up to 0.65 x I_band more above vmid
xa1 gnd vctrl ta ta sg13_hv_pmos w=40u l=0.5u ng=4            $ weak inversion, own well
xa2 ni gwhi ta ta sg13_hv_pmos w=40u l=0.5u ng=4              $ same as xa1, half the tail at vwhi
xptb tb iband vcc vcc sg13_hv_pmos w=2.6u l=0.5u ng=1         $ same as xpib, up to 0.65 x I_band more below vmid
xb1 ni vctrl tb tb sg13_hv_pmos w=40u l=0.5u ng=4             $ same as xa1
xb2 gnd gsearch tb tb sg13_hv_pmos w=40u l=0.5u ng=4          $ same as xa1, half the tail at vsearch
xrgh vwhi gwhi gnd rppd w=0.5u l=38u b=0                       $ 20 kohm, keeps the pair off the ladder tap
xcgh gwhi gnd cap_cmim w=14u l=14u                             $ 0.3 pF, takes the current coupled from ta
xrgs vsearch gsearch gnd rppd w=0.5u l=38u b=0                 $ same as xrgh
xcgs gsearch gnd cap_cmim w=14u l=14u                          $ same as xcgh
xnib ni ni gnd gnd sg13_hv_nmos w=16u l=2u ng=4               $ four 4 um fingers
xnib1 ibp ni gnd gnd sg13_hv_nmos w=32u l=2u ng=8             $ eight times xnib in all, long for flat current from 0.4 V to vdd
xnib2 ibp ni gnd gnd sg13_hv_nmos w=32u l=2u ng=8             $ same as xnib1
xnib3 ibp ni gnd gnd sg13_hv_nmos w=32u l=2u ng=8             $ same as xnib1
xnib4 ibp ni gnd gnd sg13_hv_nmos w=32u l=2u ng=8             $ same as xnib1
.ends linebias
