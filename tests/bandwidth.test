package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set env(SIGNOFF_VCC) 2.5
set env(SIGNOFF_VDD) 1.2

test bandwidth-0 {benches/bandwidth.tcl sources beside the loop bench} -body {
    source [file join $here .. benches loop.tcl]
    source [file join $here .. benches bandwidth.tcl]
    string cat ok
} -result ok

proc numbers_match {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($e - $a) > 1e-6 * abs($e) + 1e-9} {
            return 0
        }
    }
    return 1
}
customMatch numbers numbers_match

# Charge of a pwl current source line, by the trapezoid rule over its points
proc pwl_charge {line} {
    regexp {pwl\(([^)]*)\)} $line -> points
    set charge 0.0
    set values $points
    for {set k 2} {$k < [llength $values]} {incr k 2} {
        set t0 [lindex $values [expr {$k - 2}]]
        set i0 [lindex $values [expr {$k - 1}]]
        set t1 [lindex $values $k]
        set i1 [lindex $values [expr {$k + 1}]]
        set charge [expr {$charge + 0.5 * ($i0 + $i1) * ($t1 - $t0)}]
    }
    return $charge
}

# Phase error pairs {time error} a period apart from 1 ns, errors in ps
proc errors {picoseconds} {
    set pairs {}
    set time 1e-9
    foreach value $picoseconds {
        lappend pairs [list $time [expr {$value * 1e-12}]]
        set time [expr {$time + 1.25e-9}]
    }
    return $pairs
}

# STIMULUS

test stimulus-1.1 {the pulse carries the charge, off vctrl for a positive charge} -body {
    expr {1e15 * [pwl_charge [bandwidth::stimulus 20e-9 150e-15]]}
} -match numbers -result 150

test stimulus-1.2 {a negative charge is put onto vctrl} -body {
    expr {1e15 * [pwl_charge [bandwidth::stimulus 20e-9 -150e-15]]}
} -match numbers -result -150

test stimulus-1.3 {the source pulls from vctrl to ground, starting at the step} -body {
    set line [bandwidth::stimulus 20e-9 150e-15]
    list [lrange $line 0 2] [lindex [regexp -inline {pwl\(([^)]*)\)} $line] 1 2]
} -result {{istep vctrl 0} 2e-08}

# PAIRED RUNS
# The step starts at 5.5 ns, between the errors at 5.0 and 6.25 ns.

test paired-1.1 {equal runs up to the step, answer from the edge after it} -body {
    lassign [bandwidth::paired [errors {10 9 8 7 40 60}] [errors {10 9 8 7 -30 -50}] 5.5e-9] late early first
    list $first [expr {1e12 * [lindex $late $first]}] [expr {1e12 * [lindex $early $first]}]
} -match numbers -result {4 40 -30}

test paired-1.2 {runs that differ before the step fail} -body {
    bandwidth::paired [errors {10 9 8 7 40 60}] [errors {10 9 8.5 7 -30 -50}] 5.5e-9
} -returnCodes error -match glob -result {bandwidth: the two runs differ by 0.500 ps before the step}

test paired-1.3 {a step after the last edge fails} -body {
    bandwidth::paired [errors {10 9 8 7}] [errors {10 9 8 7}] 9e-9
} -returnCodes error -match glob -result {bandwidth: the runs hold 4 and 4 errors, the step lands at edge 4}

test paired-1.4 {a shorter early run fails} -body {
    bandwidth::paired [errors {10 9 8 7 40 60}] [errors {10 9 8 7 -30}] 5.5e-9
} -returnCodes error -match glob -result {bandwidth: the runs hold 6 and 5 errors*}

# RECORD

proc point_table {runs corner megahertz text} {
    set dir [file join $runs $corner-$megahertz spec bandwidth_references $corner]
    file mkdir $dir
    set file [open [file join $dir bandwidth.txt] w]
    puts $file $text
    close $file
}

test record-1.1 {points within and beyond the limits, a garbled table and missing runs fail the record} -body {
    set runs [file join [temporaryDirectory] bandwidth-record]
    file delete -force $runs
    point_table $runs tt 760 {760 2 0.7515 -24.35 76.0 -47.5 170.4 12.5}
    point_table $runs ss 800 {800 5 0.6377 -0.41 47.9 -44.4 235.9 7.54}
    point_table $runs ff 840 {840 no figure}
    set out [file join $runs out.md]
    set failed [catch {bandwidth::record $runs $out} message]
    set file [open $out]
    set text [read $file]
    close $file
    list $failed $message [regexp {\| tt \| 760 \| 2 \|[^\n]*\| 12.5 \| pass \|} $text] \
        [regexp {\| ss \| 800 \| 5 \|[^\n]*\| 7.54 \| fail \|} $text] [regexp {\| ff \| 840 \|[^\n]*no figure \|} $text] \
        [regexp {\| tt \| 800 \|[^\n]*no run \|} $text]
} -cleanup {
    file delete -force $runs
} -match glob -result {1 {bandwidth: 8 of 9 points failing*} 1 1 1 1}

cleanupTests
