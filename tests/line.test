package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set env(SIGNOFF_VDD) 1.2

test line-0 {benches/line.tcl sources} -body {
    source [file join $here .. benches line.tcl]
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

# SELF-TEST
test selftest-1.1 {line.tcl -selftest passes} -body {
    set output [exec [info nameofexecutable] [file join $here .. benches line.tcl] -selftest 2>@1]
    regexp -inline {selftest: \d+ passed, 0 failed} $output
} -match glob -result {{selftest: * passed, 0 failed}}

# INTERPOLATION
# The delay falls as vctrl rises.
set falling {{0.0 2.0e-9} {0.6 1.5e-9} {1.2 1.0e-9}}

test interpolate-1.1 {between points} -body {
    lmap volts {0.3 0.9 0.45} {expr {1e12 * [line::interpolate $falling $volts]}}
} -match numbers -result {1750 1250 1625}

test interpolate-1.2 {on the points and the ends} -body {
    lmap volts {0.0 0.6 1.2} {expr {1e12 * [line::interpolate $falling $volts]}}
} -match numbers -result {2000 1500 1000}

test interpolate-1.3 {rising curve} -body {
    expr {1e12 * [line::interpolate {{0.0 1.0e-9} {1.0 3.0e-9}} 0.25]}
} -match numbers -result 1500

test interpolate-2.1 {below the curve fails} -body {
    line::interpolate $falling -0.01
} -returnCodes error -match glob -result {line: -0.01 V lies outside*}

test interpolate-2.2 {above the curve fails} -body {
    line::interpolate $falling 1.21
} -returnCodes error -match glob -result {line: 1.21 V lies outside*}

test interpolate-2.3 {empty curve fails} -body {
    line::interpolate {} 0.5
} -returnCodes error -match glob -result {*}

# CURVE
test curve-1.1 {sorted by voltage, equal voltages merged into their mean} -body {
    concat {*}[line::curve {{0.6 2e-9} {0.0 4e-9} {0.6 3e-9} {1.2 1e-9}}]
} -match numbers -result {0 4e-9 0.6 2.5e-9 1.2 1e-9}

test curve-1.2 {samples in the other order give the same curve} -body {
    concat {*}[line::curve {{1.2 1e-9} {0.6 3e-9} {0.0 4e-9} {0.6 2e-9}}]
} -match numbers -result {0 4e-9 0.6 2.5e-9 1.2 1e-9}

test curve-2.1 {gap wider than 1.5 ramp periods fails} -body {
    line::check_curve {{0.0 1e-9} {0.1 1e-9} {0.2 1e-9} {0.3 1e-9} {0.4 1e-9} {0.5 1e-9} {0.6 1e-9}
        {0.7 1e-9} {0.8 1e-9} {0.9 1e-9} {1.0 1e-9} {1.2 1e-9}} gap 3
} -returnCodes error -match glob -result {line: gap has no delay point between 1.000 and 1.200 V}

test curve-2.2 {curve that misses a rail fails} -body {
    line::check_curve [lmap i {0 1 2 3 4 5 6 7 8 9 10 11 12} {list [expr {$i * 0.09}] 1e-9}] rail 3
} -returnCodes error -match glob -result {line: rail does not reach both rails}

# SAMPLES
# Taps 0 to 8 of band 3 at 1250 ps, each stage 250 ps, so the line holds 1.6 periods. Every crossing falls
# on a 5 ps sample, so the quarter-line flights add up to exactly 2000 ps.
proc line_data {stage} {
    set period [line::band_period 3]
    set stop [line::stop_time 3]
    set data [dict create time {}]
    foreach tap {0 2 4 6 8} {
        dict set data v(t${tap}p) {}
        dict set data v(t${tap}n) {}
    }
    set steps [expr {int(round($stop / 5e-12))}]
    for {set i 0} {$i <= $steps} {incr i} {
        set t [expr {$i * 5e-12}]
        dict lappend data time $t
        foreach tap {0 2 4 6 8} {
            set level [expr {0.125 * sin(2 * acos(-1) * ($t - $tap * $stage) / $period)}]
            dict lappend data v(t${tap}p) [expr {2.375 + $level}]
            dict lappend data v(t${tap}n) [expr {2.375 - $level}]
        }
    }
    return $data
}
set data [line_data 250e-12]

proc delays {curve} {
    return [lsort -unique -real [lmap point $curve {format %.6f [expr {1e12 * [lindex $point 1]}]}]]
}

test samples-1.1 {band 3 at 1250 ps} -body {
    line::band_period 3
} -match numbers -result 1250e-12

test samples-1.2 {rising flights of 1.6 periods} -body {
    lassign [line::samples $data rise 3] up down
    list [delays $up] [delays $down]
} -match numbers -result {2000 2000}

test samples-1.3 {falling flights of 1.6 periods} -body {
    lassign [line::samples $data fall 3] up down
    list [delays $up] [delays $down]
} -match numbers -result {2000 2000}

test samples-1.4 {both halves reach both rails with no gap} -body {
    foreach direction {rise fall} {
        foreach half [line::samples $data $direction 3] name {up down} {
            line::check_curve $half "$direction $name" 3
        }
    }
    lassign [line::samples $data rise 3] up down
    list [lindex $up 0 0] [lindex $up end 0] [lindex $down 0 0] [lindex $down end 0]
} -match numbers -result {0 1.2 0 1.2}

test samples-1.5 {a line of 0.8 periods} -body {
    lassign [line::samples [line_data 125e-12] rise 3] up down
    list [delays $up] [delays $down]
} -match numbers -result {1000 1000}

test samples-2.1 {missing tap column fails} -body {
    line::samples [dict remove $data v(t6n)] rise 3
} -returnCodes error -match glob -result {no column v(t6n)*}

test samples-2.2 {unknown edge direction fails} -body {
    line::samples $data up 3
} -returnCodes error -match glob -result {direction must be*}

# DECK
# A netlist file that holds only the named subcircuits stands in for the one that signoff writes; its
# line_combiner is the schematic, with a combiner instance.
proc netlist_with {cells} {
    set body [dict create line_combiner "xcomb a b combiner\n"]
    set path [makeFile [join [lmap cell $cells {
        string cat ".subckt $cell a b\n" [expr {[dict exists $body $cell] ? [dict get $body $cell] : ""}] ".ends $cell"
    }] \n] netlist.spice]
    set line::view_path ""
    set line::view_whole 0
    set ::env(SIGNOFF_NETLIST) $path
    set ::env(SIGNOFF_HEADER) header.spice
    set ::env(SIGNOFF_VCC) 2.5
    return $path
}

test deck-1.1 {the line carries its combiner in 4x, and the taps and the output their loads} -setup {
    netlist_with {line_combiner stage combiner combiner_load c2c_load outbuf}
} -body {
    set lines [split [line::head title 3 "dc 0.6"] \n]
    list [lsearch -inline $lines {vm0 *}] [lsearch -inline $lines {vm1 *}] \
        [lrange [lsearch -inline $lines {xdut *}] end-8 end] [llength [lsearch -all $lines {x* c2c_load}]] \
        [lsearch -inline $lines {xoutbuf *}] [llength [lsearch -all $lines {*combiner_load}]]
} -result {{vm0 m0 0 0} {vm1 m1 0 1.2} {ibp m0 m1 combp combn vcc vdd 0 line} 9 {xoutbuf combp combn outp outn vcc 0 outbuf} 0}

test deck-2.1 {a netlist without line_combiner fails} -setup {
    netlist_with {stage combiner combiner_load c2c_load outbuf}
} -body {
    line::head title 3 "dc 0.6"
} -returnCodes error -result {line: the cell line_combiner is not in the netlist}

test deck-2.2 {a netlist without the output load fails} -setup {
    netlist_with {line_combiner stage combiner combiner_load c2c_load}
} -body {
    line::head title 3 "dc 0.6"
} -returnCodes error -result {line: the load cell outbuf is not in the netlist}

test deck-2.3 {the mode pins of 2x and 1x} -setup {
    netlist_with {line_combiner}
} -body {
    list [line::mode_sources 2x] [line::mode_sources 1x]
} -result [list "vm0 m0 0 1.2\nvm1 m1 0 0" "vm0 m0 0 0\nvm1 m1 0 0"]

# RETRIES
# The simulator is replaced by one that fails as the logs given in turn say, and records each deck it ran.
proc fake_runs {logs} {
    set ::fake_logs $logs
    set ::fake_decks {}
    rename line::simulate line::real_simulate
    proc line::simulate {deck} {
        set file [open $deck]
        lappend ::fake_decks [read $file]
        close $file
        set log [lindex $::fake_logs 0]
        set ::fake_logs [lrange $::fake_logs 1 end]
        set file [open [file rootname $deck].log w]
        puts $file $log
        close $file
        if {$log ne "ok"} {
            error "ngspice failed on $deck"
        }
        return ok
    }
}

proc real_runs {} {
    rename line::simulate {}
    rename line::real_simulate line::simulate
    set line::shunt_served 0
    removeFile retry.log
}

proc retry_deck {} {
    return [makeFile "title\n.control\noption rshunt=1e12\ntran 2e-11 5e-8 0 2e-11\n.endc" retry.sp]
}

test retry-1.1 {a lost operating point runs again with the next shunt, and the next deck starts there} -setup {
    fake_runs {{Error: Transient op failed, timestep too small} ok ok}
} -body {
    line::simulate_deck [retry_deck]
    line::simulate_deck [retry_deck]
    lmap text $::fake_decks {lindex [regexp -inline -line {^option rshunt=\S+$} $text] 0}
} -cleanup {
    real_runs
} -result {{option rshunt=1e12} {option rshunt=1e10} {option rshunt=1e10}} -output {note: retry.sp ran with a shunt of 1e10 ohm after 0 halvings of its step
}

test retry-1.2 {a stalled transient runs again at half the step} -setup {
    fake_runs {{doAnalyses: TRAN:  Timestep too small; time = 4.1e-08, timestep = 4e-23} ok}
} -body {
    line::simulate_deck [retry_deck]
    lmap text $::fake_decks {lindex [regexp -inline -line {^tran .*$} $text] 0}
} -cleanup {
    real_runs
} -result {{tran 2e-11 5e-8 0 2e-11} {tran 1e-11 5e-8 0 1e-11}} -output {note: retry.sp ran with a shunt of 1e12 ohm after 1 halvings of its step
}

test retry-1.3 {a stalled transient with uic keeps uic at half the step} -setup {
    fake_runs {{doAnalyses: TRAN:  Timestep too small; time = 4.1e-08, timestep = 4e-23} ok}
} -body {
    line::simulate_deck [makeFile "title\n.control\noption rshunt=1e12\ntran 2e-11 5e-8 0 2e-11 uic\n.endc" retry.sp]
    lmap text $::fake_decks {lindex [regexp -inline -line {^tran .*$} $text] 0}
} -cleanup {
    real_runs
} -result {{tran 2e-11 5e-8 0 2e-11 uic} {tran 1e-11 5e-8 0 1e-11 uic}} -output {note: retry.sp ran with a shunt of 1e12 ohm after 1 halvings of its step
}

test retry-2.1 {a third stall fails} -setup {
    set stall {doAnalyses: TRAN:  Timestep too small; time = 4.1e-08, timestep = 4e-23}
    fake_runs [list $stall $stall $stall ok]
} -body {
    line::simulate_deck [retry_deck]
} -cleanup {
    real_runs
} -returnCodes error -match glob -result {ngspice failed on *retry.sp}

test retry-2.2 {no operating point with any shunt fails} -setup {
    set lost {Error: The operating point could not be simulated successfully.}
    fake_runs [list $lost $lost $lost ok]
} -body {
    line::simulate_deck [retry_deck]
} -cleanup {
    real_runs
} -returnCodes error -result {line: no operating point for retry.sp with a shunt of 1e12, 1e10, 1e9 ohm}

test retry-2.3 {another failure is not retried} -setup {
    fake_runs {{Error: unknown subckt: line_combiner} ok}
} -body {
    list [catch {line::simulate_deck [retry_deck]}] [llength $::fake_decks]
} -cleanup {
    real_runs
} -result {1 1}

# LINE VIEW
# The line decks drop the combiner past its muxes from the extracted block and ground the far end of the wiring
# that reached it.
proc view_of {netlist} {
    set ::env(SIGNOFF_NETLIST) $netlist
    set ::env(SIGNOFF_DIR) [tcltest::makeDirectory view]
    set line::view_path ""
    set line::view_whole 0
    set path [line::view]
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    return [list $path $lines]
}

test view-1.1 {the view keeps the line, input pairs, muxes and output loads and drops the later levels} -body {
    lassign [view_of [file join $here cases extraction line_view.spice]] path lines
    lmap line [lsearch -all -inline -regexp $lines {^X}] {lindex $line 0}
} -result {X1 Xst1_xq1 Xcomb_xin0_xq_p1 X2 Xcomb_xmuxa0_xq_xp X5 Xcload8_xq1}

test view-1.2 {wiring to a dropped net goes to ground there; wiring between dropped nets goes} -body {
    lassign [view_of [file join $here cases extraction line_view.spice]] path lines
    lsearch -all -inline -regexp $lines {^C}
} -result {{Cw0 t1n gnd 5.0e-15} {Cw1 xcomb_b0p t0p 1.2e-16} {Cw2 t2p gnd 3.0e-16} {Cw4 gnd t3n 4.0e-17} {Cw5 outp outn 2.0e-16}}

test view-1.3 {the view is written to the run folder and names its source} -body {
    lassign [view_of [file join $here cases extraction line_view.spice]] path lines
    list [file tail $path] [string match "* with the line view of line_combiner, written by benches/line.tcl*" \
        [lindex $lines 0]] [llength [lsearch -all $lines {.subckt line_combiner *}]] $line::view_whole
} -result {line_view.spice 1 1 0}

test view-1.4 {a schematic block with a combiner instance is passed on whole} -body {
    set netlist [tcltest::makeFile ".subckt line_combiner t0p t0n outp outn vcc gnd
xcomb t0p t0n outp outn vcc gnd combiner
.ends line_combiner" schematic.spice]
    lassign [view_of $netlist] path lines
    list [expr {$path eq $netlist}] $line::view_whole
} -result {1 1}

test view-1.5 {an extraction whose names drop nothing fails} -body {
    view_of [file join $here cases extraction line_combiner.spice]
} -returnCodes error -match glob -result {line: the line view of * dropped no device*}

# FLOOR
# A band that stops passing its reference at low vctrl is measured from the top of its last gap, which must lie
# below vwlo (0.43 V here). Points 50 mV apart, so a gap is anything wider than 138 mV.
proc points_from {from {below {}}} {
    set curve [lmap volts $below {list $volts 2e-9}]
    for {set i 0} {$from + 0.05 * $i <= 1.2 + 1e-9} {incr i} {
        lappend curve [list [expr {min(1.2, $from + 0.05 * $i)}] 1e-9]
    }
    return $curve
}

test floor-1.1 {a curve from rail to rail has no floor} -body {
    line::curve_floor [points_from 0.0] whole 0.43
} -match numbers -result 0

test floor-1.2 {a gap below vwlo sets the floor at its top} -body {
    line::curve_floor [points_from 0.25 {0.0 0.05}] low 0.43
} -match numbers -result 0.25

test floor-1.3 {of two gaps below vwlo the upper one counts} -body {
    line::curve_floor [points_from 0.4 {0.0 0.2}] two 0.43
} -match numbers -result 0.4

test floor-1.4 {a curve that starts above 0 V without a gap starts there} -body {
    line::curve_floor [points_from 0.1] late 0.43
} -match numbers -result 0.1

test floor-2.1 {a gap that ends inside the window fails} -body {
    line::curve_floor [points_from 0.5 {0.0 0.05 0.1 0.15 0.2}] inside 0.43
} -returnCodes error -result {line: inside has no delay point between 0.200 and 0.500 V}

test floor-2.2 {a gap above the window fails} -body {
    set curve [lmap point [points_from 0.0] {expr {abs([lindex $point 0] - 0.95) < 0.07 ? [continue] : $point}}]
    line::curve_floor $curve high 0.43
} -returnCodes error -result {line: high has no delay point between 0.850 and 1.050 V}

test floor-2.3 {a curve that stops short of vdd fails} -body {
    line::curve_floor [lrange [points_from 0.0] 0 end-1] short 0.43
} -returnCodes error -result {line: short does not reach vdd}

test floor-2.4 {a curve that starts inside the window fails} -body {
    line::curve_floor [points_from 0.45] start 0.43
} -returnCodes error -result {line: start has no delay point between 0.000 and 0.450 V}

test floor-2.5 {too few points fail} -body {
    line::curve_floor [points_from 0.7] few 0.43
} -returnCodes error -result {line: few has 11 delay points}

# The ramp, its data and the pairing are replaced by halves of a known band: the static delay of band 3 with
# the up ramp 50 mV later and the down ramp 50 mV earlier, each from its own lowest point.
proc lagged_half {from shift {below {}}} {
    set curve {}
    foreach point [points_from $from $below] {
        set volts [lindex $point 0]
        lappend curve [list $volts [line::synthetic_delay 3 [line::clamp [expr {$volts - $shift}]]]]
    }
    return $curve
}

proc with_band {halves script} {
    set ::fake_halves $halves
    foreach name {line::simulate_deck line::ramp_deck measure::read_wrdata line::samples} {
        rename $name ${name}_bench
    }
    proc line::simulate_deck {deck} {return ok}
    proc line::ramp_deck {dir code} {return ramp.sp}
    proc measure::read_wrdata {path} {return {}}
    proc line::samples {data direction code} {dict get $::fake_halves $direction}
    set line::levels [dict create vmid 0.6 vwlo 0.43 vwhi 0.775]
    set line::curves [dict create]
    set line::shifts [dict create]
    set line::floors [dict create]
    set failed [catch {uplevel 1 $script} result options]
    foreach name {line::simulate_deck line::ramp_deck measure::read_wrdata line::samples} {
        rename $name {}
        rename ${name}_bench $name
    }
    set line::levels {}
    set line::curves {}
    set line::shifts {}
    set line::floors {}
    return -options $options $result
}

proc band_halves {rise_floor fall_floor} {
    set below {0.0 0.05}
    return [dict create \
        rise [list [lagged_half $rise_floor 0.05 $below] [lagged_half $rise_floor -0.05 $below]] \
        fall [list [lagged_half $fall_floor 0.05 $below] [lagged_half $fall_floor -0.05 $below]]]
}

test band-1.1 {a band from rail to rail keeps every point, lag 50 mV} -body {
    with_band [dict create rise [list [lagged_half 0.0 0.05] [lagged_half 0.0 -0.05]] \
            fall [list [lagged_half 0.0 0.05] [lagged_half 0.0 -0.05]]] {
        line::measure_band . 3
        list [line::band_floor 3] {*}[lmap half [dict get $line::curves 3] {llength $half}] \
            {*}[dict get $line::shifts 3]
    }
} -match numbers -result {0 25 25 25 25 0.05 0.05}

test band-1.2 {the higher floor of the rising edges cuts all four curves} -body {
    with_band [band_halves 0.3 0.2] {
        line::measure_band . 3
        lmap volts [list [line::band_floor 3] {*}[lmap half [dict get $line::curves 3] {lindex $half 0 0}]] {
            format %.3f $volts
        }
    }
} -result {0.300 0.300 0.300 0.300 0.300} -output {note: band 3 passes its 800 MHz reference only above 0.300 V of vctrl, below vwlo (0.430 V), and is measured from there
}

test band-1.3 {the higher floor of the falling edges in the other order} -body {
    with_band [band_halves 0.2 0.3] {
        line::measure_band . 3
        lmap volts [list [line::band_floor 3] {*}[lmap half [dict get $line::curves 3] {lindex $half 0 0}]] {
            format %.3f $volts
        }
    }
} -result {0.300 0.300 0.300 0.300 0.300} -output {note: band 3 passes its 800 MHz reference only above 0.300 V of vctrl, below vwlo (0.430 V), and is measured from there
}

test band-1.4 {the cut band gives the delays and lag of the whole band in the window} -body {
    set whole [with_band [dict create rise [list [lagged_half 0.0 0.05] [lagged_half 0.0 -0.05]] \
            fall [list [lagged_half 0.0 0.05] [lagged_half 0.0 -0.05]]] {
        line::measure_band . 3
        list [line::delay 3 0.43] [line::delay 3 0.775] {*}[dict get $line::shifts 3]
    }]
    set cut [with_band [band_halves 0.3 0.2] {
        line::measure_band . 3
        list [line::delay 3 0.43] [line::delay 3 0.775] {*}[dict get $line::shifts 3]
    }]
    lmap a $whole b $cut {format %.2f [expr {1e12 * ($a - $b)}]}
} -result {0.00 0.00 0.00 0.00} -output {note: band 3 passes its 800 MHz reference only above 0.300 V of vctrl, below vwlo (0.430 V), and is measured from there
}

test band-2.1 {a floor that the lag carries past vwlo fails} -body {
    with_band [band_halves 0.4 0.2] {
        line::measure_band . 3
    }
} -returnCodes error -match glob -result {line: band 3 passes its reference only above 0.400 V, which with its lag of 0.05* V reaches vwlo (0.430 V)}

test band-2.2 {a gap inside the window fails the band} -body {
    with_band [band_halves 0.5 0.2] {
        line::measure_band . 3
    }
} -returnCodes error -result {line: band 3, rise edges, up ramp has no delay point between 0.050 and 0.500 V}

test band-2.3 {no window levels fail} -body {
    with_band [band_halves 0.3 0.2] {
        set line::levels {}
        line::measure_band . 3
    }
} -returnCodes error -result {line: band 3 is measured before the window levels}

# FIGURES WITH A FLOOR
# Eight synthetic bands as in the self-test. Band 0 tuned from 0.3 V changes less than from 0 V, and the
# highest floor is printed.
proc eight_bands {} {
    set line::curves [dict create]
    set line::shifts [dict create]
    for {set code 0} {$code < 8} {incr code} {
        set curve {}
        for {set i 0} {$i <= 120} {incr i} {
            set volts [expr {1.2 * $i / 120.0}]
            lappend curve [list $volts [line::synthetic_delay $code $volts]]
        }
        dict set line::curves $code [list $curve $curve $curve $curve]
        dict set line::shifts $code {0.0 0.0}
    }
    set line::levels [dict create vmid 0.6 vwlo 0.425 vwhi 0.775 supply_ma 2.0]
    set line::bandwidths [dict create 3_vmid 8e7]
    set line::startup [dict create vsw 0.25 time 5e-7]
}

proc tuning_of {floors} {
    set tuning 0.0
    for {set code 0} {$code < 8} {incr code} {
        set centre [line::synthetic_delay $code 0.6]
        set floor [expr {[dict exists $floors $code] ? [dict get $floors $code] : 0.0}]
        foreach volts [list $floor 1.2] {
            set tuning [expr {max($tuning, abs([line::synthetic_delay $code $volts] - $centre) / $centre)}]
        }
    }
    return [expr {100 * $tuning}]
}

test figures-1.1 {bands from rail to rail are tuned rail to rail} -setup {
    eight_bands
    set line::floors [dict create]
} -body {
    set result [line::figures]
    list [dict get $result tuning_pct] [dict get $result floor_v]
} -cleanup {
    foreach name {curves shifts levels bandwidths startup floors} {set line::$name {}}
} -match numbers -result [list [tuning_of {}] 0]

test figures-1.2 {a band with a floor is tuned from it} -setup {
    eight_bands
    set line::floors [dict create 0 0.3 5 0.1]
} -body {
    set result [line::figures]
    list [dict get $result tuning_pct] [dict get $result floor_v]
} -cleanup {
    foreach name {curves shifts levels bandwidths startup floors} {set line::$name {}}
} -match numbers -result [list [tuning_of {0 0.3 5 0.1}] 0.3]


cleanupTests
