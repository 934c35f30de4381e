comparator: window comparator trips on a slow control sweep up and back

* THRESHOLDS FROM THE LINE BIAS
* vwlo and vwhi come from linebias (0.6 V -+ 0.7 V_lin), fed by ireference and banddac at
* code 3. The ten stages of the line load vpg and vtb, because the linebias replica loop is
* compensated by that load. They sit static, each with one input at vcc and the other one
* swing below. The v2i input of linebias is held at the lock value: the thresholds do not
* depend on it, and a swept v2i moved every bias HBT, which stalled the transient at -40 C.
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vband0 band0 0 {vdd}
vband1 band1 0 {vdd}
vband2 band2 0 0
vibp ibp 0 0.7
vlock vlock 0 0.6
xref pbias nbias vcc 0 ireference
* The reference's mirror gates start near their running levels. From zero, the self-heating node
* of a core HBT went to NaN at -40 C with the wcs HBTs, and no stepping mode recovered.
.nodeset v(pbias)={vcc-1.17} v(nbias)=0.94
xdac ix iband band0 band1 band2 vdd 0 banddac
xbias vlock vmid vwlo vwhi ibp ix iband vtb vpg pbias nbias vcc 0 linebias
vstagelo stagelo 0 {vcc-0.25}
xst0 vcc stagelo st0p st0n vpg vtb vcc 0 stage
xst1 vcc stagelo st1p st1n vpg vtb vcc 0 stage
xst2 vcc stagelo st2p st2n vpg vtb vcc 0 stage
xst3 vcc stagelo st3p st3n vpg vtb vcc 0 stage
xst4 vcc stagelo st4p st4n vpg vtb vcc 0 stage
xst5 vcc stagelo st5p st5n vpg vtb vcc 0 stage
xst6 vcc stagelo st6p st6n vpg vtb vcc 0 stage
xst7 vcc stagelo st7p st7n vpg vtb vcc 0 stage
xst8 vcc stagelo st8p st8n vpg vtb vcc 0 stage
xst9 vcc stagelo st9p st9n vpg vtb vcc 0 stage

* CONTROL SWEEP
* 35 mV/us, slow enough that the comparator delay moves a trip by well under 1 mV.
vsweep sweep 0 pwl(0 0.6 1u 0.6 11u 0.95 31u 0.25 41u 0.6 42u 0.6)
rsweep sweep vctrl 1k
cloop vctrl 0 3p

* DEVICE UNDER TEST, EACH OUTPUT LOADED BY A FLIP-FLOP D INPUT
xdut vctrl vwlo vwhi tlo thi vdd 0 wincomp
vclk clk 0 0
xffhi qhi qhin clk thi vdd vdd 0 sg13g2_dfrbp_1
xfflo qlo qlon clk tlo vdd vdd 0 sg13g2_dfrbp_1

.control
set num_threads=1
* A shunt on every node keeps the HBT thermal nodes of the bias cells from stalling the
* transient when cold, as in the line benches.
option rshunt=1e12
tran 10n 42u
let half = 0.5*v(vdd)[0]

* EDGE COUNT
* Each side must trip exactly once. trips is the total, except that a total of 2 from one side alone
* gets the difference between the sides added, so 2 means one trip on each side. A transient that
* stops before the end of the sweep prints -1 for all three.
let npts = length(time)
let hi = v(thi) gt half
let lo = v(tlo) gt half
let hirise = hi[1,npts-1] gt hi[0,npts-2]
let lorise = lo[1,npts-1] gt lo[0,npts-2]
let trips_high = floor(mean(hirise)*(npts-1) + 0.5)
let trips_low = floor(mean(lorise)*(npts-1) + 0.5)
let trips = trips_low + trips_high
if trips_low ne trips_high
  let trips = trips + abs(trips_low - trips_high)*(trips eq 2)
end
let tend = time[npts-1]
if tend lt 41.9e-6
  let trips = -1
  let trips_low = -1
  let trips_high = -1
end
echo "trips = $&trips"
echo "trips_low = $&trips_low"
echo "trips_high = $&trips_high"

* TRIP VOLTAGES
* A failed measure keeps its old value, so each starts at -1 and a miss prints -1.
let vhi_rise = -1
let vhi_fall = -1
let vlo_fall = -1
let vlo_rise = -1
meas tran vhi_rise find v(vctrl) when v(thi)=half rise=1
meas tran vhi_fall find v(vctrl) when v(thi)=half fall=1
meas tran vlo_fall find v(vctrl) when v(tlo)=half rise=1
meas tran vlo_rise find v(vctrl) when v(tlo)=half fall=1
let vwhi_start = v(vwhi)[0]
let vwlo_start = v(vwlo)[0]
let hyst_hi_mv = 1000*(vhi_rise - vhi_fall)
let hyst_lo_mv = 1000*(vlo_rise - vlo_fall)
if vhi_rise lt 0
  let hyst_hi_mv = -1
end
if vhi_fall lt 0
  let hyst_hi_mv = -1
end
if vlo_rise lt 0
  let hyst_lo_mv = -1
end
if vlo_fall lt 0
  let hyst_lo_mv = -1
end
echo "vwhi = $&vwhi_start"
echo "vwlo = $&vwlo_start"
echo "vhi_rise = $&vhi_rise"
echo "vhi_fall = $&vhi_fall"
echo "vlo_fall = $&vlo_fall"
echo "vlo_rise = $&vlo_rise"
echo "hyst_hi_mv = $&hyst_hi_mv"
echo "hyst_lo_mv = $&hyst_lo_mv"
.endc
.end
