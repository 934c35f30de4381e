* TITDLL ANALOG TOP
* The logic is its own block (rtl/, hardened by flow/), so band, mode, hold and the PFD enable are ports here,
* and the samplers and the comparator outputs leave as ports for the logic to take.
.subckt titdll_analog refp refn outp outn band0 band1 band2 m0 m1 hold en rst_n refclk el harm wa wb tlo thi
+ mon_clk vctrl vcc vdd gnd

* LINE
xline refp refn t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n vctrl band0 band1 band2
+ vmid vwlo vwhi ibp m0 m1 combp combn vcc vdd gnd line

* TAP LOADS
* Every tap carries one converter input, real or dummy, so that all taps see the same load.
xconvref t0p t0n ref vcc vdd gnd c2c
xconvfb t8p t8n fb vcc vdd gnd c2c
xconvh t3p t3n h vcc vdd gnd c2c
xconvload1 t1p t1n vcc gnd c2c_load
xconvload2 t2p t2n vcc gnd c2c_load
xconvload4 t4p t4n vcc gnd c2c_load
xconvload5 t5p t5n vcc gnd c2c_load
xconvload6 t6p t6n vcc gnd c2c_load
xconvload7 t7p t7n vcc gnd c2c_load

* DETECTOR AND PUMP
xpfd ref fb h en up upb dn dnb el harm wa wb refclk vdd gnd pfd
xpump up upb dn dnb hold vctrl vmid ibp vdd gnd pump
xwin vctrl vwlo vwhi tlo thi vdd gnd wincomp

* OUTPUT AND MONITOR
xout combp combn outp outn vcc gnd outbuf
xdiv8 combp combn d8p d8n vcc gnd div8
xconvmon d8p d8n mon vcc vdd gnd c2c
xdiv4 mon mon_clk rst_n vdd gnd div4

* WIRE LOADS
* Estimated until layout: 5 fF on local nets.
cw_ref ref gnd 5f
cw_fb fb gnd 5f
cw_h h gnd 5f
cw_up up gnd 5f
cw_upb upb gnd 5f
cw_dn dn gnd 5f
cw_dnb dnb gnd 5f
cw_d8p d8p gnd 5f
cw_d8n d8n gnd 5f
cw_mon mon gnd 5f
.ends titdll_analog

* TITDLL TOP
* The logic's view in simulation is model/logic.sp (rtl/ in d_cosim) until it is hardened.
.subckt titdll refp refn outp outn vcc vdd gnd rst_n clk_div8 reg_addr0 reg_addr1 reg_addr2 reg_addr3
+ reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6 reg_wdata7 reg_we
+ reg_rdata0 reg_rdata1 reg_rdata2 reg_rdata3 reg_rdata4 reg_rdata5 reg_rdata6 reg_rdata7 lock
xanalog refp refn outp outn band0 band1 band2 mode0 mode1 hold pfd_en rst_n refclk el harm wa wb tlo thi
+ mon_clk vctrl vcc vdd gnd titdll_analog
xlogic refclk rst_n clk_div8 el harm wa wb tlo thi mon_clk reg_addr0 reg_addr1 reg_addr2 reg_addr3
+ reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6 reg_wdata7 reg_we
+ reg_rdata0 reg_rdata1 reg_rdata2 reg_rdata3 reg_rdata4 reg_rdata5 reg_rdata6 reg_rdata7
+ lock band0 band1 band2 mode0 mode1 hold pfd_en vdd gnd titdll_logic
.ends titdll
