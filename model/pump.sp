* CHARGE PUMP
* The pump takes its bias from ibias as the transistor pump does, and pump_gain is the ratio of its output
* current to that bias at the corner. While hold is high the pump is off and vctrl is pulled to vmid.
.subckt pump_model up dn hold vctrl vmid ibias vdd
vsense vdd ibias 0
abridge [up dn hold] [upa dna holda] pump_bridge
bcharge 0 vctrl i={pump_gain}*i(vsense)*(v(upa)-v(dna))*(1-v(holda)) + v(holda)*(v(vmid)-v(vctrl))/{hold_resistance}
cloop vctrl 0 {loop_capacitance}
rleak vctrl vmid 1e9 ; gives the operating point a path
.model pump_bridge dac_bridge(out_low=0 out_high=1 t_rise={pump_edge} t_fall={pump_edge})
.ends pump_model
