package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]

test pfd-0 {benches/pfd.tcl sources} -body {
    source [file join $here .. benches pfd.tcl]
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

# CHARGE SIGN
# Feedback late (positive error) must raise vctrl.

set checked {-0.05 0.05 0.1 0.4 -0.4 -0.1}

test sign-1.1 {every charge with the sign of its error} -body {
    pfd::count_sign_errors $checked {-2e-3 1.5e-3 3e-3 9e-3 -8e-3 -2.5e-3}
} -result 0

test sign-1.2 {one wrong sign at the small late error} -body {
    pfd::count_sign_errors $checked {-2e-3 -1.5e-3 3e-3 9e-3 -8e-3 -2.5e-3}
} -result 1

test sign-1.3 {one wrong sign at the large early error} -body {
    pfd::count_sign_errors $checked {-2e-3 1.5e-3 3e-3 9e-3 8e-3 -2.5e-3}
} -result 1

test sign-1.4 {a swapped pump is wrong everywhere} -body {
    pfd::count_sign_errors $checked {2e-3 -1.5e-3 -3e-3 -9e-3 8e-3 2.5e-3}
} -result 6

test sign-1.5 {no charge counts as wrong} -body {
    pfd::count_sign_errors $checked {-2e-3 0 3e-3 9e-3 -8e-3 0.0}
} -result 2

test sign-1.6 {a zero error is never a pass} -body {
    pfd::count_sign_errors {0 0.1} {1e-3 1e-3}
} -result 1

test sign-2.1 {fewer charges than errors fail} -body {
    pfd::count_sign_errors $checked {-2e-3 1.5e-3 3e-3}
} -returnCodes error -match glob -result {pfd: 6 phase errors against 3 charges}

test sign-2.2 {garbled charge fails} -body {
    pfd::count_sign_errors {0.05 0.1} {1e-3 l.5e-3}
} -returnCodes error -match glob -result {*}

# WINDOW SEARCH
# The probe is replaced by window edges at known times. Bisection over 0 to 128 ps in six steps ends on a
# 2 ps bracket, and the bench gives its middle: 47.3 ps reads 47 and 71.9 ps reads 71.

proc with_window {late early script} {
    rename ::pfd::window_probe ::pfd::window_probe_bench
    proc ::pfd::window_probe {dir nodeset index ea eb} [string map [list @LATE@ $late @EARLY@ $early] {
        list [expr {$ea < @LATE@}] [expr {$eb < @EARLY@}]
    }]
    set failed [catch {uplevel 1 $script} result options]
    rename ::pfd::window_probe {}
    rename ::pfd::window_probe_bench ::pfd::window_probe
    return -options $options $result
}

proc picoseconds {values} {
    return [lmap value $values {expr {$value * 1e12}}]
}

test window-1.1 {late edge first, then early} -body {
    with_window 47.3e-12 71.9e-12 {picoseconds [pfd::window dir nodeset]}
} -match numbers -result {47 71}

test window-1.2 {unequal edges in the other order} -body {
    with_window 71.9e-12 47.3e-12 {picoseconds [pfd::window dir nodeset]}
} -match numbers -result {71 47}

test window-1.3 {edges just above a bisection point} -body {
    with_window 32.5e-12 96.5e-12 {picoseconds [pfd::window dir nodeset]}
} -match numbers -result {33 97}

test window-2.1 {window wider than the search fails} -body {
    with_window 150e-12 60e-12 {pfd::window dir nodeset}
} -returnCodes error -match glob -result {pfd: window edge a not inside 0 to 128*}

test window-2.2 {no window fails} -body {
    with_window 60e-12 0 {pfd::window dir nodeset}
} -returnCodes error -match glob -result {pfd: window edge b not inside 0 to 128*}

# PUMP MISMATCH AND HEADROOM
# The simulator is replaced by a log with known currents and margins at four points (lowest and highest ibias,
# each at vwlo and vwhi). The mismatch is the worst of 200 |up - dn| / (up + dn), the headroom the least margin
# of source and sink: 150/148.5 uA and 149/151 uA give 4/3 %.

set scratch [makeDirectory pfd]
set netlist [makeFile ".subckt pump a b\n.ends\n.subckt sg13g2_inv_1 a y vdd vss\n.ends\n" netlist.sp $scratch]
set env(SIGNOFF_VDD) 1.2
set env(SIGNOFF_TEMP) 27
set env(SIGNOFF_HEADER) [file join $scratch header.sp]
set env(SIGNOFF_NETLIST) $netlist
set range {vmid 0.6 vwlo 0.43 vwhi 0.775 low {8.2e-05} high {2.6e-04}}

proc with_log {log script} {
    rename ::pfd::simulate ::pfd::simulate_bench
    proc ::pfd::simulate {deck args} [list return $log]
    set failed [catch {uplevel 1 $script} result options]
    rename ::pfd::simulate {}
    rename ::pfd::simulate_bench ::pfd::simulate
    return -options $options $result
}

proc pump_log {currents margins} {
    set log ""
    set i 0
    foreach {up dn} $currents {source sink} $margins {
        append log "iup$i = $up\nidn$i = $dn\nsource$i = $source\nsink$i = $sink\n"
        incr i
    }
    return $log
}

set even {1.5e-04 1.5e-04 1.5e-04 1.5e-04 1.5e-04 1.5e-04 1.5e-04 1.5e-04}
set margins {0.2 0.3 0.2 0.3 0.2 0.3 0.2 0.3}

test mismatch-1.1 {worst point last} -body {
    with_log [pump_log {1.5e-04 1.5e-04 1.5e-04 1.5e-04 1.5e-04 1.485e-04 1.49e-04 1.51e-04} $margins] {
        dict get [pfd::pump_points $scratch $range] mismatch
    }
} -match numbers -result [expr {400.0 / 300}]

test mismatch-1.2 {worst point first} -body {
    with_log [pump_log {1.49e-04 1.51e-04 1.5e-04 1.485e-04 1.5e-04 1.5e-04 1.5e-04 1.5e-04} $margins] {
        dict get [pfd::pump_points $scratch $range] mismatch
    }
} -match numbers -result [expr {400.0 / 300}]

test mismatch-1.3 {matched currents} -body {
    with_log [pump_log $even $margins] {
        dict get [pfd::pump_points $scratch $range] mismatch
    }
} -match numbers -result 0

test headroom-1.1 {least margin, sink at the last point} -body {
    with_log [pump_log $even {0.2 0.3 0.25 0.3 0.2 0.3 0.3 0.034}] {
        dict get [pfd::pump_points $scratch $range] headroom
    }
} -match numbers -result 0.034

test headroom-1.2 {least margin, source at the first point} -body {
    with_log [pump_log $even {0.034 0.3 0.25 0.3 0.2 0.3 0.3 0.2}] {
        dict get [pfd::pump_points $scratch $range] headroom
    }
} -match numbers -result 0.034

test headroom-1.3 {a source below saturation reads negative} -body {
    with_log [pump_log $even {0.2 0.3 0.25 0.3 -0.179 0.3 0.3 0.2}] {
        dict get [pfd::pump_points $scratch $range] headroom
    }
} -match numbers -result -0.179

test mismatch-2.1 {current of the wrong sign fails} -body {
    with_log [pump_log {-1.5e-04 1.5e-04 1.5e-04 1.5e-04 1.5e-04 1.5e-04 1.5e-04 1.5e-04} $margins] {
        pfd::pump_points $scratch $range
    }
} -returnCodes error -match glob -result {pfd: pump current of the wrong sign at point 0*}

test mismatch-2.2 {missing current fails} -body {
    with_log [string map {"idn3 = 1.5e-04\n" ""} [pump_log $even $margins]] {
        pfd::pump_points $scratch $range
    }
} -returnCodes error -match glob -result {no value for idn3*}

test mismatch-2.3 {garbled current fails} -body {
    with_log [string map {"idn0 = 1.5e-04" "idn0 = 1.5e-O4"} [pump_log $even $margins]] {
        pfd::pump_points $scratch $range
    }
} -returnCodes error -match glob -result {no value for idn0*}

test headroom-2.1 {missing margin fails} -body {
    with_log [string map {"sink2 = 0.3\n" ""} [pump_log $even $margins]] {
        pfd::pump_points $scratch $range
    }
} -returnCodes error -match glob -result {no value for sink2*}

# RETRY
# ngspice is replaced by runs that give the logs in turn and record the shunt line of each deck they ran. A
# good run writes the end state that spice::simulate keeps.
set retry_dir [makeDirectory retry $scratch]
makeFile "" .spiceinit $retry_dir

proc fake_ngspice {logs} {
    set ::fake_logs $logs
    set ::fake_shunts {}
    rename ::spice::run_once ::spice::run_once_bench
    proc ::spice::run_once {deck} {
        set file [open $deck]
        set text [read $file]
        close $file
        lappend ::fake_shunts [lindex [regexp -inline -line {^option rshunt=\S+$} $text] 0]
        set log [lindex $::fake_logs 0]
        set ::fake_logs [lrange $::fake_logs 1 end]
        if {$log eq "ok" && [regexp -line {^wrnodev (\S+)$} $text -> state]} {
            set file [open $state w]
            puts $file ".ic v(pbias) = 1.33"
            close $file
        }
        return [list 0 "" $log [file rootname $deck].log]
    }
}

proc real_ngspice {} {
    rename ::spice::run_once {}
    rename ::spice::run_once_bench ::spice::run_once
}

proc retry_body {} {
    return "* retry\n.control\noption klu\n@AID@\nop\n.endc\n.end\n"
}

set lost {Error: The operating point could not be simulated successfully.}

test retry-1.1 {a deck that solves runs once with its own shunt} -setup {
    fake_ngspice {ok}
} -body {
    pfd::solve [file join $retry_dir bias.sp] [retry_body] "option rshunt=1e12"
    set ::fake_shunts
} -cleanup {
    real_ngspice
} -result {{option rshunt=1e12}} -output {}

test retry-1.2 {a lost operating point runs again with smaller shunts, and the one that served is named} -setup {
    fake_ngspice [list $lost $lost ok]
} -body {
    pfd::solve [file join $retry_dir bias.sp] [retry_body] "option rshunt=1e12"
    set ::fake_shunts
} -cleanup {
    real_ngspice
} -result {{option rshunt=1e12} {option rshunt=1e10} {option rshunt=1e9}} -output {note: bias.sp ran with 'option rshunt=1e9' after losing its operating point
}

test retry-1.3 {a deck with no shunt of its own gets one only on a retry} -setup {
    fake_ngspice [list $lost ok]
} -body {
    pfd::solve [file join $retry_dir sign.sp] "* retry\n.control\n@AID@\ntran 1e-11 1e-8\n.endc\n.end\n" ""
    set ::fake_shunts
} -cleanup {
    real_ngspice
} -result {{} {option rshunt=1e10}} -output {note: sign.sp ran with 'option rshunt=1e10' after losing its operating point
}

test retry-2.1 {no operating point with any shunt fails} -setup {
    fake_ngspice [list $lost $lost $lost ok]
} -body {
    pfd::solve [file join $retry_dir bias.sp] [retry_body] "option rshunt=1e12"
} -cleanup {
    real_ngspice
} -returnCodes error -match glob -result {no operating point for *bias.sp with any aid}

test retry-2.2 {another failure is not retried} -setup {
    fake_ngspice {{Error: unknown subckt: pump} ok}
} -body {
    list [catch {pfd::solve [file join $retry_dir bias.sp] [retry_body] "option rshunt=1e12"}] \
        [llength $::fake_shunts]
} -cleanup {
    real_ngspice
} -result {1 1}

test retry-2.3 {a deck with no place for the shunt fails} -body {
    pfd::solve [file join $retry_dir bias.sp] "* retry\n.control\nop\n.endc\n.end\n" ""
} -returnCodes error -result {pfd: bias.sp has no place for a convergence aid}

removeDirectory pfd
cleanupTests
