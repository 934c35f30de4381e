divider: div8, c2c and div4 at a 4 GHz input

.param fin=4g
.param period={1/fin}
.param edge=40p

* SUPPLIES
* Each block has its own source so that its current can be printed.
vdriver vcc_driver 0 {vcc}
vdiv8 vcc_div8 0 {vcc}
vc2c_vcc vcc_c2c 0 {vcc}
vc2c_vdd vdd_c2c 0 {vdd}
vdiv4 vdd_div4 0 {vdd}
vload vdd_load 0 {vdd}
vreset rst_n 0 pwl(0 0 1n 0 1.05n {vdd})

* CML DRIVER
* Stands in for the combiner output stage: 600 ohm loads and 500 uA give 300 mV a side.
vinp sp 0 pulse({vcc-0.95} {vcc-1.25} {period/2-edge/2} {edge} {edge} {period/2-edge} {period})
vinn sn 0 pulse({vcc-1.25} {vcc-0.95} {period/2-edge/2} {edge} {edge} {period/2-edge} {period})
rinp sp drivep 50
rinn sn driven 50
xdrivep combn drivep tail 0 npn13G2 Nx=1
xdriven combp driven tail 0 npn13G2 Nx=1
idrive tail 0 500u
rloadp vcc_driver combp 600
rloadn vcc_driver combn 600
cw_combp combp 0 20f
cw_combn combn 0 20f
* outbuf input, estimated
coutbufp combp 0 10f
coutbufn combn 0 10f

* CHAIN
xdiv8 combp combn d8p d8n vcc_div8 0 div8
xc2c d8p d8n mon vcc_c2c vdd_c2c 0 c2c
xdiv4 mon mon_clk rst_n vdd_div4 0 div4
xcounter counter_in mon_clk vdd_load 0 sg13g2_buf_1
cw_d8p d8p 0 5f
cw_d8n d8n 0 5f
cw_mon mon 0 5f

.control
set num_threads=1
tran 5p 29n

* RATIO
* Two output periods from the second output edge after reset, against the input periods in the
* same span. Starting later keeps the thermal settling of the HBTs out of the figure.
let vin = v(combp) - v(combn)
let threshold = v(vdd_div4)[0]/2
let t_out_first = -1
let t_out_last = -1
let t_in_first = -1
let t_in_last = -1
meas tran t_out_first when v(mon_clk)=$&threshold rise=1 td=4n
meas tran t_out_last when v(mon_clk)=$&threshold rise=3 td=4n
if (t_out_first < 0) | (t_out_last < 0)
  echo "divider: an output edge measure found no window"
  quit 1
end
meas tran t_in_first when vin=0 rise=1 td=$&t_out_first
meas tran t_in_last when vin=0 rise=65 td=$&t_out_first
if (t_in_first < 0) | (t_in_last < 0)
  echo "divider: an input edge measure found no window"
  quit 1
end
let ratio_4g = ((t_out_last - t_out_first)/2)/((t_in_last - t_in_first)/64)
print ratio_4g

* SUPPLY CURRENTS
let i_vcc_div8 = 1
let i_vcc_c2c = 1
let i_vdd_c2c = 1
let i_vdd_div4 = 1
meas tran i_vcc_div8 avg i(vdiv8) from=$&t_out_first to=$&t_out_last
meas tran i_vcc_c2c avg i(vc2c_vcc) from=$&t_out_first to=$&t_out_last
meas tran i_vdd_c2c avg i(vc2c_vdd) from=$&t_out_first to=$&t_out_last
meas tran i_vdd_div4 avg i(vdiv4) from=$&t_out_first to=$&t_out_last
if (i_vcc_div8 > 0) | (i_vcc_c2c > 0) | (i_vdd_c2c > 0) | (i_vdd_div4 > 0)
  echo "divider: a current measure found no window"
  quit 1
end
let div8_vcc_ma = -1000*i_vcc_div8
let c2c_vcc_ma = -1000*i_vcc_c2c
let c2c_vdd_ma = -1000*i_vdd_c2c
let div4_vdd_ma = -1000*i_vdd_div4
print div8_vcc_ma c2c_vcc_ma c2c_vdd_ma div4_vdd_ma
.endc

.end
