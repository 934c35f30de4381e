# Refits tap_trim of layout/line_combiner.tcl from an extraction of the whole block. A tap swings
# differentially, so the capacitance between its p and n counts twice: each tap's dead end grows by its
# shortfall of total capacitance plus p-n capacitance against the heaviest tap, over the capacitance of a
# bus level per um, and the lightest trim is taken back to zero.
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
set between [dict create]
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
    if {[regexp {^(t\d)[pn]$} $first -> tap] && $second in [list ${tap}p ${tap}n]} {
        set sum [expr {[dict exists $between $tap] ? [dict get $between $tap] : 0.0}]
        dict set between $tap [expr {$sum + $value * 1e15}]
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
set load [dict create]
foreach tap $taps {
    set pair [string range $tap 0 end-1]
    if {![dict exists $between $pair]} {
        error "tap_trim: no capacitance between ${pair}p and ${pair}n"
    }
    dict set load $tap [expr {[dict get $total $tap] + [dict get $between $pair]}]
}
set target [tcl::mathfunc::max {*}[dict values $load]]
set new [dict create]
foreach tap $taps {
    set trim [expr {[dict exists $old $tap] ? [dict get $old $tap] : 0.0}]
    dict set new $tap [expr {$trim + ($target - [dict get $load $tap]) / $slope}]
}
set lowest [tcl::mathfunc::min {*}[dict values $new]]
puts [join [lmap tap $taps {format "%s %.1f" $tap [expr {[dict get $new $tap] - $lowest}]}]]
