# The tree builder crashes on a generated clock at a register's own output (CTS, signal 11), so the clock
# pins of clk_div8 move behind a buffer placed beside the divider, and the SDC is read again to define the
# clock on that buffer.
set divider [get_cells {divide\[2\]$_DFF_PN0_}]
set divider_net [get_nets -of_objects [get_pins -of_objects $divider -filter "direction == output"]]
set clock_loads [get_pins -of_objects $divider_net -filter "direction == input && is_clock == 1"]
if {[llength $clock_loads] == 0} {
  error "divider_buffer: no clock pins on the divider's output"
}

set block [ord::get_db_block]
set micron [expr {double([$block getDbUnitsPerMicron])}]
set origin [[sta::sta_to_db_inst $divider] getLocation]
set location [list [expr {[lindex $origin 0] / $micron}] [expr {[lindex $origin 1] / $micron}]]
set buffer [insert_buffer -buffer_cell sg13g2_buf_4 -net [get_name $divider_net] -load_pins $clock_loads \
  -buffer_name clk_div8_root -location $location]
puts "divider_buffer: [get_name $buffer]"

# The tree builder skips a net whose driver is a buffer that the tools inserted (CTS-0105), so the root is
# marked as a netlist cell.
[sta::sta_to_db_inst $buffer] setSourceType NETLIST
detailed_placement
read_sdc [file join [file dirname [info script]] logic.sdc]
