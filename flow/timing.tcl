set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)
set report $::env(FLOW_REPORT)

# ONE CORNER
# Each corner gets a session of its own, so that no generated clock takes its latency from the other corner.
switch -- $corner {
  slow { set library sg13g2_stdcell_slow_1p08V_125C.lib }
  fast { set library sg13g2_stdcell_fast_1p32V_m40C.lib }
  default { error "timing: unknown corner $corner" }
}
read_liberty $::env(PLATFORM_DIR)/lib/$library
read_db $results/6_final.odb
read_sdc $::env(TITDLL_ROOT)/flow/logic.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# PATHS
set paths [file rootname $report].paths
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3 > $paths
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3 >> $paths
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $paths

# FIGURES
set block [ord::get_db_block]
set micron [expr {double([$block getDbUnitsPerMicron])}]
set cells 0
set cell_area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master isFiller]} {
    continue
  }
  incr cells
  set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight] / $micron / $micron}]
}
set die [$block getDieArea]
set die_area [expr {[$die dx] * [$die dy] / $micron / $micron}]

set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
  + [sta::max_fanout_violation_count]}]

set file [open $report w]
puts $file "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts $file "hold_slack_ns = [format %.4f [worst_slack -min]]"
puts $file "electrical_violations = $electrical"
puts $file "cells = $cells"
puts $file "cell_area_um2 = [format %.1f $cell_area]"
puts $file "area_um2 = [format %.1f $die_area]"
close $file
