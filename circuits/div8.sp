* CML LATCH
.subckt div8_latch dp dn cp cn qp qn bias vcc gnd lload=2.7u ltail=2.2u
xr_loadp vcc qp gnd rppd w=1u l={lload} $ about 270 mV a side at tt with the tail current
xr_loadn vcc qn gnd rppd w=1u l={lload} $ same as xr_loadp
xq_trackp qn dp track gnd npn13G2 Nx=1 $ below 1 mA, well under the peak-ft current of one emitter
xq_trackn qp dn track gnd npn13G2 Nx=1 $ same as xq_trackp
xq_holdp qn qp hold gnd npn13G2 Nx=1 $ same size as the track pair, so the loop gain exceeds 1 in hold
xq_holdn qp qn hold gnd npn13G2 Nx=1 $ same as xq_holdp
xq_clockp track cp tail gnd npn13G2 Nx=1 $ carries the whole tail
xq_clockn hold cn tail gnd npn13G2 Nx=1 $ same as xq_clockp
xq_tail tail bias emitter gnd npn13G2 Nx=1 $ ltail sets the tail current
xr_tail emitter gnd gnd rppd w=1u l={ltail} $ about 0.2 V of degeneration
cw_qp qp gnd 5f
cw_qn qn gnd 5f
cw_track track gnd 5f
cw_hold hold gnd 5f
cw_tail tail gnd 5f
.ends div8_latch

* DIVIDE BY TWO
* The clock inputs sit one vbe below the data inputs.
.subckt div8_half cp cn qp qn bias vcc gnd lload=2.7u ltail=2.2u
xmaster qn qp cp cn mp mn bias vcc gnd div8_latch lload={lload} ltail={ltail}
xslave mp mn cn cp qp qn bias vcc gnd div8_latch lload={lload} ltail={ltail}
cw_mp mp gnd 5f
cw_mn mn gnd 5f
.ends div8_half

* CLOCK FOLLOWERS
.subckt div8_follow inp inn outp outn bias vcc gnd lsink=6.3u
xq_followp vcc inp outp gnd npn13G2 Nx=1 $ light load, fast at the sink current
xq_follown vcc inn outn gnd npn13G2 Nx=1 $ same as xq_followp
xq_sinkp outp bias sinkp gnd npn13G2 Nx=1 $ lsink sets the follower current
xq_sinkn outn bias sinkn gnd npn13G2 Nx=1 $ same as xq_sinkp
xr_sinkp sinkp gnd gnd rppd w=1u l={lsink} $ about 0.25 V of degeneration
xr_sinkn sinkn gnd gnd rppd w=1u l={lsink} $ same as xr_sinkp
cw_outp outp gnd 5f
cw_outn outn gnd 5f
.ends div8_follow

* DIVIDE BY EIGHT
.subckt div8 inp inn outp outn vcc gnd

* bias
xr_reference vcc bias gnd rppd w=0.5u l=27u $ about 100 uA into the reference diode
xq_reference bias bias reference gnd npn13G2 Nx=1 $ same device as every tail
xr_degenerate reference gnd gnd rppd w=1u l=9.6u $ 0.26 V at 105 uA, near that of every tail
xc_bias bias gnd cap_cmim w=10u l=10u $ about 150 fF holds the bias against tail kickback
cw_bias bias gnd 5f

* input followers
* The n side sinks about 210 uA more through the same series resistor, so the clock
* sits about 130 mV towards the master (115 mV at ss). A dead input with both sides
* equal then holds the divider still instead of letting it run at its own oscillation
* frequency.
xq_followp vcc inp emitp gnd npn13G2 Nx=1 $ light load on the combiner output
xq_follown vcc inn emitn gnd npn13G2 Nx=1 $ same as xq_followp
xr_shiftp emitp clockp gnd rppd w=1u l=1.69u $ same as xr_shiftn, keeps both sides alike
xr_shiftn emitn clockn gnd rppd w=1u l=1.69u $ 500 ohm, gives the offset with the extra n-side current
xq_sinkp clockp bias sinkp gnd npn13G2 Nx=1 $ 270 uA at tt, slews the clock bases at 12 GHz
xq_sinkn clockn bias sinkn gnd npn13G2 Nx=1 $ 480 uA at tt, sets the offset against xq_sinkp
xr_sinkp sinkp gnd gnd rppd w=1u l=3.01u $ 833 ohm
xr_sinkn sinkn gnd gnd rppd w=1u l=1.37u $ 417 ohm
cw_inp inp gnd 5f
cw_inn inn gnd 5f
cw_emitp emitp gnd 5f
cw_emitn emitn gnd 5f
cw_clockp clockp gnd 5f
cw_clockn clockn gnd 5f

* three stages
* The first stage runs at 340 uA a latch at tt for margin at 4 GHz, the others at 265 uA.
xfirst clockp clockn q1p q1n bias vcc gnd div8_half lload=2.68u ltail=2.19u
xfollow2 q1p q1n c2p c2n bias vcc gnd div8_follow lsink=6.31u $ 145 uA at tt, enough at 2 GHz
xsecond c2p c2n q2p q2n bias vcc gnd div8_half lload=3.67u ltail=3.01u
xfollow3 q2p q2n c3p c3n bias vcc gnd div8_follow lsink=6.31u $ 145 uA at tt, enough at 1 GHz
xthird c3p c3n outp outn bias vcc gnd div8_half lload=3.67u ltail=3.01u
cw_q1p q1p gnd 5f
cw_q1n q1n gnd 5f
cw_q2p q2p gnd 5f
cw_q2n q2n gnd 5f
cw_outp outp gnd 5f
cw_outn outn gnd 5f
.ends div8
