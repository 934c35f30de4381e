package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]

# SELF-TESTS
# Known answers of the model's figure, event and band procedures and of the fit's card procedures, with no
# simulation.
test model-selftest-1.1 {model.tcl -selftest passes} -body {
    set output [exec [info nameofexecutable] [file join $here .. benches model.tcl] -selftest 2>@1]
    regexp -inline {selftest: \d+ passed, 0 failed} $output
} -match glob -result {{selftest: * passed, 0 failed}}

test fit-selftest-1.1 {fit.tcl -selftest passes} -body {
    set output [exec [info nameofexecutable] [file join $here .. benches fit.tcl] -selftest 2>@1]
    regexp -inline {selftest: \d+ passed, 0 failed} $output
} -match glob -result {{selftest: * passed, 0 failed}}

# CARD ON HELD POINTS
# The loop bench fits the model's card on the lock band held at a few vctrl points.
set env(SIGNOFF_VDD) 1.2
source [file join $here .. benches fit.tcl]

test held-curve-1.1 {held points make the band's curve and range, in any order} -setup fit::clear_line -body {
    fit::held_curve 3 {{0.6 1.25e-9} {0.4 1.4e-9} {0.5 1.33e-9}}
    list [dict get $fit::ranges 3] [lmap volts {0.45 0.1 1.0} {format %.4g [line::delay 3 $volts]}] $line::codes
} -result {{0.4 0.6} {1.365e-09 1.4e-09 1.25e-09} 3}

test held-curve-1.2 {the table's fit reproduces a straight band} -setup fit::clear_line -body {
    fit::held_curve 3 {{0.4 1.4e-9} {0.5 1.325e-9} {0.6 1.25e-9}}
    lassign [fit::delay_table 3] coefficients error
    list [format %.4g [fit::evaluate $coefficients 0.45]] [expr {$error < 1e-9}]
} -result {1.363e-09 1}

test held-curve-2.1 {two points are too few} -setup fit::clear_line -body {
    fit::held_curve 3 {{0.4 1.4e-9} {0.6 1.25e-9}}
} -returnCodes error -result {fit: 2 held points for band 3, three or more needed}

test held-curve-2.2 {a garbled delay fails} -setup fit::clear_line -body {
    fit::held_curve 3 {{0.4 1.4e-9} {0.5 nan} {0.6 1.25e-9}}
} -returnCodes error -match glob -result {fit: the held point {0.5 nan} of band 3 is no vctrl and delay}

test held-curve-2.3 {a negative delay fails} -setup fit::clear_line -body {
    fit::held_curve 3 {{0.4 1.4e-9} {0.5 -1.3e-9} {0.6 1.25e-9}}
} -returnCodes error -match glob -result {fit: the held point {0.5 -1.3e-9} of band 3 is no vctrl and delay}

cleanupTests
