# Refits tap_trim of layout/line_combiner.tcl from an extraction of the whole block: each tap's dead end
# grows by its shortfall against the heaviest tap over the capacitance of a bus level per um, and the
# lightest trim is taken back to zero. Two passes from the tt extraction brought the taps within 0.1 fF.
#
#   tclsh layout/tap_trim.tcl build/extracted/line_combiner.spice "CURRENT TAP_TRIM" 0.07

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh layout/tap_trim.tcl NETLIST TRIMS FF_PER_UM"
    exit 2
}
lassign $argv path old slope

# TAP LOADS
set file [open $path]
set total [dict create]
foreach line [split [read $file] \n] {
    if {[string index $line 0] ne "C"} continue
    lassign $line name first second value
    if {![string is double -strict $value]} {
        error "tap_trim: unreadable capacitor $line"
    }
    foreach net [list $first $second] {
        set sum [expr {[dict exists $total $net] ? [dict get $total $net] : 0.0}]
        dict set total $net [expr {$sum + $value * 1e15}]
    }
}
close $file
set taps {}
for {set index 0} {$index <= 8} {incr index} {
    foreach side {p n} {
        set tap t$index$side
        if {![dict exists $total $tap]} {
            error "tap_trim: no capacitance on $tap"
        }
        lappend taps $tap
    }
}

# TRIMS
set target [tcl::mathfunc::max {*}[lmap tap $taps {dict get $total $tap}]]
set new [dict create]
foreach tap $taps {
    set trim [expr {[dict exists $old $tap] ? [dict get $old $tap] : 0.0}]
    dict set new $tap [expr {$trim + ($target - [dict get $total $tap]) / $slope}]
}
set lowest [tcl::mathfunc::min {*}[dict values $new]]
puts [join [lmap tap $taps {format "%s %.1f" $tap [expr {[dict get $new $tap] - $lowest}]}]]
