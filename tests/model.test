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

# PUMP GAIN OF A STEP
# vctrl after the enable's edge and after each compare; the gain is the mean charge times the scale.
source [file join $here .. benches model.tcl]

test pump-gain-1.1 {unequal charges of 13, 8 and 9 mV} -body {
    format %.6g [model::pump_step_figure {0.440 0.453 0.461 0.470} 1 2.0]
} -result 0.02

test pump-gain-1.2 {fb early lowers vctrl, and the gain stays positive} -body {
    format %.6g [model::pump_step_figure {0.640 0.627 0.619 0.610} -1 2.0]
} -result 0.02

test pump-gain-2.1 {a pump that moves vctrl against the error fails} -body {
    model::pump_step_figure {0.440 0.453 0.461 0.470} -1 2.0
} -returnCodes error -result {model: a compare of the pump run moved vctrl -13.00 mV against the error}

test pump-gain-2.2 {a compare with no charge fails} -body {
    model::pump_step_figure {0.440 0.453 0.453 0.470} 1 2.0
} -returnCodes error -result {model: a compare of the pump run moved vctrl 0.00 mV against the error}

test pump-gain-2.3 {one level is too few} -body {
    model::pump_step_figure {0.440} 1 2.0
} -returnCodes error -result {model: 1 vctrl levels of the pump run, two or more needed}

test pump-gain-2.4 {a garbled level fails} -body {
    model::pump_step_figure {0.440 0.45x 0.470} 1 2.0
} -returnCodes error -result {model: the pump run's vctrl levels 0.440 0.45x 0.470 are not all numbers}

# STEP DECK
# The step's line card carries the flight share, 0 unless asked for.
proc step_deck_flight {args} {
    set ::env(SIGNOFF_VCC) 2.5
    set ::env(SIGNOFF_TEMP) 27
    set model::card ".model line_tt line\n+ pole = 1.5e8"
    set model::figures {}
    foreach key {converter_delay filter_delay gate_delay flop_delay reset_delay window_early window_late pump_edge
                 hold_resistance loop_capacitance comparator_delay pump_gain} {
        dict set model::figures $key 1e-12
    }
    set dir [makeDirectory step_deck]
    set file [open [model::step_deck $dir 3 0.44 4.7e-9 18e-9 "" {*}$args]]
    set text [read $file]
    close $file
    removeDirectory step_deck
    return [regexp -all -inline -line {^\+ flight = .*$} $text]
}

test step-deck-1.1 {the flight share reaches the card} -body {
    step_deck_flight 0.5
} -result {{+ flight = 0.5}}

test step-deck-1.2 {no flight unless asked for} -body {
    step_deck_flight
} -result {{+ flight = 0}}

cleanupTests
