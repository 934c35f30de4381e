* BEHAVIOURAL BLOCKS
* Bench-only stand-ins with the port lists of the transistor blocks, used to close the loop before each block is
* swapped for its transistors. None of these subcircuits may appear in circuits/.

* LINE
* Each stage is a first-order section with a tanh limiter. Its time constant is line_tau(vctrl) for band
* fit_code, scaled by the band current for the others, and the pump bias is line_ibp(vctrl). The deck defines
* both functions as tables fitted to the transistor line at its corner. The stages follow vctrl through the
* replica amplifier's pole. The combiner of the drawn block follows the taps as combiner_b.
.subckt line_b refp refn t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n vctrl band0 band1
+ band2 vmid vwlo vwhi ibp m0 m1 combp combn vcc vdd gnd
.param vsw=0.25 fit_code=3 tau_scale=1 pole=150e6 vmid_level=0.6 vwlo_level=0.425 vwhi_level=0.775
bmid vmid gnd v=vmid_level
bwlo vwlo gnd v=vwlo_level
bwhi vwhi gnd v=vwhi_level
bcode code gnd v=6 + (v(band0)>0.6) + 2*(v(band1)>0.6) + 4*(v(band2)>0.6)
bvf gnd vf i=(v(vctrl)-v(vf))*2*pi*pole*1p
cvf vf gnd 1p
btau tau gnd v=tau_scale*line_tau(v(vf))*(6+fit_code)/v(code)
bibp ibp gnd i=line_ibp(v(vctrl))*v(code)/(6+fit_code)
bs0 gnd s0 i=(vsw*tanh((v(refp)-v(refn))/0.04) - v(s0))/(v(tau)*1e12)
cs0 s0 gnd 1p
rs0 s0 gnd 1g
bs1 gnd s1 i=(vsw*tanh(v(s0)/0.04) - v(s1))/(v(tau)*1e12)
cs1 s1 gnd 1p
rs1 s1 gnd 1g
bs2 gnd s2 i=(vsw*tanh(v(s1)/0.04) - v(s2))/(v(tau)*1e12)
cs2 s2 gnd 1p
rs2 s2 gnd 1g
bs3 gnd s3 i=(vsw*tanh(v(s2)/0.04) - v(s3))/(v(tau)*1e12)
cs3 s3 gnd 1p
rs3 s3 gnd 1g
bs4 gnd s4 i=(vsw*tanh(v(s3)/0.04) - v(s4))/(v(tau)*1e12)
cs4 s4 gnd 1p
rs4 s4 gnd 1g
bs5 gnd s5 i=(vsw*tanh(v(s4)/0.04) - v(s5))/(v(tau)*1e12)
cs5 s5 gnd 1p
rs5 s5 gnd 1g
bs6 gnd s6 i=(vsw*tanh(v(s5)/0.04) - v(s6))/(v(tau)*1e12)
cs6 s6 gnd 1p
rs6 s6 gnd 1g
bs7 gnd s7 i=(vsw*tanh(v(s6)/0.04) - v(s7))/(v(tau)*1e12)
cs7 s7 gnd 1p
rs7 s7 gnd 1g
bs8 gnd s8 i=(vsw*tanh(v(s7)/0.04) - v(s8))/(v(tau)*1e12)
cs8 s8 gnd 1p
rs8 s8 gnd 1g
bt0p t0p gnd v=v(vcc)-vsw/2+v(s0)/2
bt0n t0n gnd v=v(vcc)-vsw/2-v(s0)/2
bt1p t1p gnd v=v(vcc)-vsw/2+v(s1)/2
bt1n t1n gnd v=v(vcc)-vsw/2-v(s1)/2
bt2p t2p gnd v=v(vcc)-vsw/2+v(s2)/2
bt2n t2n gnd v=v(vcc)-vsw/2-v(s2)/2
bt3p t3p gnd v=v(vcc)-vsw/2+v(s3)/2
bt3n t3n gnd v=v(vcc)-vsw/2-v(s3)/2
bt4p t4p gnd v=v(vcc)-vsw/2+v(s4)/2
bt4n t4n gnd v=v(vcc)-vsw/2-v(s4)/2
bt5p t5p gnd v=v(vcc)-vsw/2+v(s5)/2
bt5n t5n gnd v=v(vcc)-vsw/2-v(s5)/2
bt6p t6p gnd v=v(vcc)-vsw/2+v(s6)/2
bt6n t6n gnd v=v(vcc)-vsw/2-v(s6)/2
bt7p t7p gnd v=v(vcc)-vsw/2+v(s7)/2
bt7n t7n gnd v=v(vcc)-vsw/2-v(s7)/2
bt8p t8p gnd v=v(vcc)-vsw/2+v(s8)/2
bt8n t8n gnd v=v(vcc)-vsw/2-v(s8)/2
xcomb t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n m0 m1 combp combn vcc gnd combiner_b
.ends line_b

* CML TO CMOS
.subckt c2c_b inp inn out vcc vdd gnd
bo o1 gnd v=v(vdd)*(0.5+0.5*tanh((v(inp)-v(inn))/0.02))
ro o1 out 1k
co out gnd 20f
.ends c2c_b
.subckt c2c_load_b inp inn vcc gnd
.ends c2c_load_b

* PHASE DETECTOR
* Digital flip-flops with a 100 ps reset delay. The enable is retimed on the falling reference edge.
.subckt pfd_b ref fb h en up upb dn dnb el harm wa wb refclk vdd gnd
aadc [ref fb h en] [dref dfb dh den] adcb
.model adcb adc_bridge(in_low=0.55 in_high=0.65 rise_delay=5p fall_delay=5p)
ainv dref drefb invd
.model invd d_inverter(rise_delay=5p fall_delay=5p)
aenr den drefb zero zero denr denrb dffd
aup denr dref zero drst dup dupb dffd
adn denr dfb zero drst ddn ddnb dffd
.model dffd d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=5p fall_delay=5p)
arst [dup ddn] drst0 andd
.model andd d_and(rise_delay=100p fall_delay=10p)
arsb drst0 drst bufd
.model bufd d_buffer(rise_delay=5p fall_delay=5p)
azero zero zerogen
.model zerogen d_pulldown
ael dfb dref zero zero del delb dffd
ahm dh dref zero zero dhm dhmb dffd
adac [dup dupb ddn ddnb del dhm] [up upb dn dnb el harm] dacb
.model dacb dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
bwa wa gnd v=0
bwb wb gnd v=0
brc refclk gnd v=v(ref)
.ends pfd_b

* CHARGE PUMP
.subckt pump_b up upb dn dnb hold vctrl vmid ibias vdd gnd
.param ccp=3p
vsense vdd ibias 0
bcp gnd vctrl i=i(vsense)*(tanh((v(up)-0.6)/0.05) - tanh((v(dn)-0.6)/0.05))*(0.5-0.5*tanh((v(hold)-0.6)/0.05))
chold vctrl gnd {ccp}
shold vctrl vmid hold gnd swhold
.model swhold sw(vt=0.6 vh=0.01 ron=1k roff=1e12)
.ends pump_b

* COMBINER, BUFFER AND MONITOR
.subckt combiner_b t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n m0 m1 outp outn vcc gnd
* Pulses t_k and not t_(k+m) on the rising crossings, ORed: m = 1 in 4x, 2 in 2x; 1x passes t0.
.func high(p, n) {0.5 + 0.5*tanh((p - n)/0.03)}
bs s gnd v=0.3*tanh((2*((v(m1)>0.6) ? 1 - (1 - high(v(t0p),v(t0n))*high(v(t1n),v(t1p)))*(1 - high(v(t2p),v(t2n))*high(v(t3n),v(t3p)))*(1 - high(v(t4p),v(t4n))*high(v(t5n),v(t5p)))*(1 - high(v(t6p),v(t6n))*high(v(t7n),v(t7p))) : ((v(m0)>0.6) ? 1 - (1 - high(v(t0p),v(t0n))*high(v(t2n),v(t2p)))*(1 - high(v(t4p),v(t4n))*high(v(t6n),v(t6p))) : high(v(t0p),v(t0n)))) - 1)/0.1)
ro s so 1k
co so gnd 10f
bop outp gnd v=v(vcc)-0.15+v(so)/2
bon outn gnd v=v(vcc)-0.15-v(so)/2
.ends combiner_b
* The output held low, as it rests with every tap high, for the supply ramps of the loop bench's state runs.
.subckt combiner_rest_b t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n m0 m1 outp outn vcc gnd
bop outp gnd v=v(vcc)-0.3
bon outn gnd v=v(vcc)
.ends combiner_rest_b
.subckt combiner_load_b inp inn vcc gnd
.ends combiner_load_b
.subckt outbuf_b inp inn outp outn vcc gnd
bop outp gnd v=v(vcc)-0.15+tanh((v(inp)-v(inn))/0.05)*0.15
bon outn gnd v=v(vcc)-0.15-tanh((v(inp)-v(inn))/0.05)*0.15
.ends outbuf_b
.subckt div8_b inp inn outp outn vcc gnd
bop outp gnd v=v(vcc)
bon outn gnd v=v(vcc)-0.3
.ends div8_b
.subckt div4_b in out rst_n vdd gnd
bo out gnd v=0
.ends div4_b
.subckt wincomp_b vctrl vwlo vwhi tlo thi vdd gnd
blo tlo gnd v=(v(vctrl)<v(vwlo)) ? v(vdd) : 0
bhi thi gnd v=(v(vctrl)>v(vwhi)) ? v(vdd) : 0
.ends wincomp_b
