current_design titdll_logic

# CLOCKS
# clk_ref is the reference itself, divided inside the logic, so it runs at up to 840 MHz.
set reference_period [expr {1000.0 / 840.0}]
set divided_period [expr {8.0 * $reference_period}]
create_clock -name clk_ref -period $reference_period [get_ports clk_ref]

# clk_div8 is defined where its tree starts. From the clock tree on that is the buffer that
# divider_buffer.tcl places after the divider's flop, and before it the flop itself.
set tree_root [get_cells -quiet clk_div8_root*]
if {[llength $tree_root] == 1} {
  set tree_root [get_pins -of_objects $tree_root -filter "direction == output"]
} else {
  set tree_root [get_pins {divide\[2\]$_DFF_PN0_/Q}]
}
create_generated_clock -name clk_div8 -source [get_ports clk_ref] -divide_by 8 $tree_root

# The host times the register port against clk_div8 as it leaves the block.
create_generated_clock -name clk_div8_out -source [get_ports clk_ref] -divide_by 8 [get_ports clk_div8]

# mon_clk is the 4x output divided by 32, 105 MHz at an 840 MHz reference.
create_clock -name mon_clk -period $divided_period [get_ports mon_clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk_ref mon_clk}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

# REFERENCE SAMPLERS
# The samplers are clocked by the same reference buffer as clk_ref and change just after its rising edge.
# They get 30 % of the period, and the falling-edge capture keeps the other 20 % of its half period.
set samplers [get_ports {el harm wa wb}]
set_input_delay -clock clk_ref -max [expr {0.30 * $reference_period}] $samplers
set_input_delay -clock clk_ref -min 0.0 $samplers

# ASYNCHRONOUS INPUTS
# rst_n, tlo and thi enter through two-flop synchronisers. Their input delay of half a period only bounds the
# wiring, and a hold check would have no meaning.
set_input_delay -clock clk_ref -max [expr {0.50 * $reference_period}] [get_ports rst_n]
set_input_delay -clock clk_div8 -max [expr {0.50 * $divided_period}] [get_ports {tlo thi}]
set_false_path -hold -from [get_ports {rst_n tlo thi}]

# REFERENCE TO DIVIDED DOMAIN
# held changes on the reference edge at which divide leaves 7, four reference periods after one rising
# clk_div8 edge and four before the next, so both checks get those four periods.
set held [get_cells held*]
set_multicycle_path -setup -start 4 -from $held -to [get_clocks clk_div8]
set_multicycle_path -hold -start 7 -from $held -to [get_clocks clk_div8]

# clk_div8 stands still while ref_rst_n is low and first rises four reference periods after its release.
# The last rising edge before the release lies at least the two periods of the reset synchroniser back.
set divided_reset_source [get_cells ref_reset.rst_sync_n*]
set_multicycle_path -setup -start 4 -from $divided_reset_source -to [get_clocks clk_div8]
set_multicycle_path -hold -start 5 -from $divided_reset_source -to [get_clocks clk_div8]

# REGISTER PORT
# The host launches and captures on clk_div8 at the port, and each side keeps 30 % of the period.
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set register_outputs [get_ports {reg_rdata[*] lock}]
set_input_delay -clock clk_div8_out -max [expr {0.30 * $divided_period}] $register_inputs
set_input_delay -clock clk_div8_out -min 0.0 $register_inputs
set_output_delay -clock clk_div8_out -max [expr {0.30 * $divided_period}] $register_outputs
set_output_delay -clock clk_div8_out -min 0.0 $register_outputs

# ANALOG CONTROLS
# The band DAC, pump and combiner take these as levels. The remaining 30 % of the period bounds the skew
# between the bits of one code.
set controls [get_ports {band[*] mode[*] hold pfd_en}]
set_output_delay -clock clk_div8 -max [expr {0.30 * $divided_period}] $controls
set_output_delay -clock clk_div8 -min 0.0 $controls

# MONITOR CROSSINGS
# The gate enters the mon_clk domain through two flops. The count is latched 16 clk_div8 cycles after the
# gate closes, at least 70 ns after its last step in the 1x mode, and the clear releases only while the gate
# is low. Each crossing is bounded by one divided period in place of a same-edge check.
foreach {launch capture} {clk_div8 mon_clk mon_clk clk_div8} {
  set_max_delay -ignore_clock_latency $divided_period -from [get_clocks $launch] -to [get_clocks $capture]
  set_false_path -hold -from [get_clocks $launch] -to [get_clocks $capture]
}
