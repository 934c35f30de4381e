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

cleanupTests
