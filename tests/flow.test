package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases flow]

test flow-0 {flow/logic.tcl sources} -body {
    source [file join $here .. flow logic.tcl]
    string cat ok
} -result ok

proc case {name} {
    variable cases
    return [flow::read_text [file join $cases $name]]
}

# ROUTER LOG
test flow-route-1 {the last count after the final iteration stands} -body {
    flow::route_violations [case route_clean.log]
} -result 0

test flow-route-2 {neither the first nor the largest count is taken} -body {
    flow::route_violations [case route_left.log]
} -result 3

test flow-route-3 {a count that is not a number fails} -body {
    flow::route_violations [case route_garbled.log]
} -returnCodes error -match glob -result {flow: unparsed router line:*}

test flow-route-4 {a router that did not finish fails} -body {
    flow::route_violations [case route_unfinished.log]
} -returnCodes error -result {flow: the router log does not finish}

test flow-route-5 {a log without a count fails} -body {
    flow::route_violations [case route_no_count.log]
} -returnCodes error -result {flow: the router log holds no violation count}

test flow-route-6 {a missing log fails} -body {
    case route_missing.log
} -returnCodes error -match glob -result {flow: no report *route_missing.log}

# CORNER REPORTS
test flow-corner-1 {every figure of a report is read} -body {
    flow::corner_figures [case corner_slow.rpt]
} -result {setup_slack_ns -0.1111 hold_slack_ns 0.2614 electrical_violations 0 cells 735 cell_area_um2 12640.9 area_um2 37894.5}

test flow-corner-2 {a value with a unit after it fails} -body {
    flow::corner_figures [case corner_garbled.rpt]
} -returnCodes error -result {flow: unparsed report line: setup_slack_ns = -0.1111 ns}

test flow-corner-3 {a missing figure fails} -body {
    flow::corner_figures [case corner_no_hold.rpt]
} -returnCodes error -result {flow: the report has no hold_slack_ns}

test flow-corner-4 {a figure given twice fails} -body {
    flow::corner_figures [case corner_twice.rpt]
} -returnCodes error -result {flow: unexpected figure setup_slack_ns}

test flow-corner-5 {an unconstrained design fails} -body {
    flow::corner_figures [case corner_unconstrained.rpt]
} -returnCodes error -match glob -result {flow: setup_slack_ns of * means no constrained path}

test flow-corner-6 {an empty report fails} -body {
    flow::corner_figures [case corner_empty.rpt]
} -returnCodes error -result {flow: the report has no setup_slack_ns}

test flow-corner-7 {a missing report fails} -body {
    case corner_missing.rpt
} -returnCodes error -match glob -result {flow: no report *corner_missing.rpt}

# WORST OVER CORNERS
proc reports {first second} {
    return [dict create slow [flow::corner_figures [case $first]] fast [flow::corner_figures [case $second]]]
}

test flow-worst-1 {the least setup slack, slow corner worse} -body {
    flow::worst [reports corner_slow.rpt corner_fast.rpt] setup_slack_ns min
} -result -0.1111

test flow-worst-2 {the least setup slack, fast corner worse} -body {
    flow::worst [reports corner_fast.rpt corner_slow.rpt] setup_slack_ns min
} -result -0.1111

test flow-worst-3 {the least hold slack in both orders} -body {
    list [flow::worst [reports corner_slow.rpt corner_fast.rpt] hold_slack_ns min] \
        [flow::worst [reports corner_fast.rpt corner_slow.rpt] hold_slack_ns min]
} -result {0.1091 0.1091}

test flow-worst-4 {the most electrical violations in both orders} -body {
    list [flow::worst [reports corner_slow.rpt corner_fast.rpt] electrical_violations max] \
        [flow::worst [reports corner_fast.rpt corner_slow.rpt] electrical_violations max]
} -result {2 2}

test flow-worst-5 {a missing corner fails} -body {
    flow::worst [dict create slow [flow::corner_figures [case corner_slow.rpt]]] setup_slack_ns min
} -returnCodes error -result {flow: no setup_slack_ns at the fast corner}

cleanupTests
