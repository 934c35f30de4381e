* DIVIDE BY FOUR
* Ripple counter of two kit flip-flops. The first toggles at up to 500 MHz, well inside the
* clock-to-Q and setup of the kit flop at ss.
.subckt div4 in out rst_n vdd gnd
xfirst half halfb in halfb rst_n vdd gnd sg13g2_dfrbp_1 $ kit flop, toggles on every rising in
xsecond out outb half outb rst_n vdd gnd sg13g2_dfrbp_1 $ kit flop, toggles on every rising half
cw_half half gnd 5f
cw_halfb halfb gnd 5f
cw_outb outb gnd 5f
cw_out out gnd 5f
.ends div4
