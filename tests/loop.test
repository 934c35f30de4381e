package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases wrdata]
set env(SIGNOFF_VCC) 2.5
set env(SIGNOFF_VDD) 1.2

# A bench that cannot be sourced fails here, and every test after it fails on the missing procedures.
test loop-0 {benches/loop.tcl sources} -body {
    source [file join $here .. benches loop.tcl]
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

proc seconds {picoseconds} {
    return [lmap t $picoseconds {expr {$t * 1e-12}}]
}

# POWER
# Supply currents flow out of the source, so ngspice gives them negative.

test power-1.1 {constant 8 mA at 2.5 V} -body {
    expr {1e3 * [loop::power [seconds {0 100 200 300}] {-8e-3 -8e-3 -8e-3 -8e-3} 2.5 0 300e-12]}
} -match numbers -result 20

test power-1.2 {trapezoid over a ramp} -body {
    expr {1e3 * [loop::power [seconds {0 100 200 300}] {0 -2e-3 -4e-3 -6e-3} 1.2 0 300e-12]}
} -match numbers -result 3.6

test power-1.3 {samples outside the window are left out} -body {
    expr {1e3 * [loop::power [seconds {0 100 200 300 400}] {-20e-3 -8e-3 -8e-3 -8e-3 -30e-3} 2.5 \
        100e-12 300e-12]}
} -match numbers -result 20

test power-1.4 {window on an uneven grid} -body {
    expr {1e3 * [loop::power [seconds {0 50 120 300 310 400}] {-1e-3 -2e-3 -4e-3 -4e-3 -6e-3 -2e-3} 1.0 \
        50e-12 400e-12]}
} -match numbers -result [expr {(0.5 * (2 + 4) * 70 + 4 * 180 + 0.5 * (4 + 6) * 10 + 0.5 * (6 + 2) * 90) / 350.0}]

test power-1.5 {current into the source reads negative} -body {
    expr {1e3 * [loop::power [seconds {0 100}] {5e-3 5e-3} 1.2 0 100e-12]}
} -match numbers -result -6

test power-2.1 {window with no samples fails} -body {
    loop::power [seconds {0 100 200}] {-1e-3 -1e-3 -1e-3} 1.2 250e-12 400e-12
} -returnCodes error -match glob -result {*no samples for the power window}

test power-2.2 {garbled current fails} -body {
    loop::power [seconds {0 100 200}] {-1e-3 -1e-3x -1e-3} 1.2 0 200e-12
} -returnCodes error -match glob -result {*}

# SETTLING AND TRANSISTOR CYCLE FIGURES
# tests/cases/wrdata/loop.txt, written by make_wrdata.tcl: 30 reference cycles, phase error 55 ps before
# enable, then 40, and 2 + 38 * 0.7^n ps; the last 20 errors average 2 + 1.9 * sum(0.7^m, m = 5 .. 24).

proc tail_error {} {
    set sum 0.0
    for {set m 5} {$m <= 24} {incr m} {
        set sum [expr {$sum + pow(0.7, $m)}]
    }
    return [expr {2 + 1.9 * $sum}]
}

proc loop_case {} {
    global cases
    return [measure::read_wrdata [file join $cases loop.txt]]
}

test settling-1.1 {settling figures of the loop case} -body {
    set result [loop::settling [loop_case] 37.5e-9 4.5]
    lmap name {lock_cycles start_error_ps tail_error_ps vctrl_end} {dict get $result $name}
} -match numbers -result [list 22 40 [tail_error] 0.61]

test settling-1.2 {errors start at the first reference edge after enable} -body {
    set errors [dict get [loop::settling [loop_case] 37.5e-9 4.5] errors]
    list [llength $errors] [expr {[lindex $errors 0 0] * 1e12}]
} -match numbers -result {25 6350}

test settling-1.3 {enable one cycle earlier starts from 55 ps} -body {
    dict get [loop::settling [loop_case] 37.5e-9 3.5] start_error_ps
} -match numbers -result 55

# The fit starts at the loop's latency of three cycles, where the case's error is 2 + 38 * 0.7^3 ps.
test step-1.1 {fit over ten cycles after enable, from the latency} -body {
    set fit [loop::step [loop_case] 4.5 10]
    list [expr {1e12 * [dict get $fit e_s]}] [expr {1e12 * [dict get $fit e_0]}] [dict get $fit a] \
        [llength [dict get $fit errors]] [dict get $fit latency]
} -match numbers -result [list 2 [expr {2 + 38 * pow(0.7, 3)}] 0.7 11 3]

test step-2.1 {more cycles than the run holds fail} -body {
    loop::step [loop_case] 4.5 30
} -returnCodes error -match glob -result {loop: 25 phase errors after enable, 31 needed}

test step-2.2 {enable after the last edge fails} -body {
    loop::step [loop_case] 40 10
} -returnCodes error -match glob -result {loop: no phase error after*}

# Forty output edges in the window, the drift removed with r = 0.7^(1/4), so DJ is the stencil's
# 0.5 (3 + 3 r) ps.
test cycles-1.1 {transistor cycle figures of the loop case} -body {
    set data [loop_case]
    set result [loop::cycle_figures $data [loop::step $data 4.5 10]]
    lmap name {count_4x_edges correction_sign static_error_ps correction_pct dj_pp_ps power_mw e0_ps e1_ps} {
        dict get $result $name
    }
} -match numbers -result [list 40 1 2 30 [expr {1.5 * (1 + pow(0.7, 0.25))}] 22.4 \
    [expr {2 + 38 * pow(0.7, 3)}] [expr {2 + 38 * pow(0.7, 4)}]]

test cycles-1.2 {a correction away from e_s has the wrong sign} -body {
    set data [loop_case]
    set fit [loop::step $data 4.5 10]
    set errors [dict get $fit errors]
    lset errors 4 1 [expr {[lindex $errors 3 1] + 5e-12}]
    dict set fit errors $errors
    dict get [loop::cycle_figures $data $fit] correction_sign
} -result 0

test cycles-1.3 {the window holds ten reference periods} -body {
    set data [loop_case]
    lassign [loop::edge_window [loop::output_edges $data] 6350e-12 10] from to
    list [expr {($to - $from) * 1e12}] [expr {$from > 6350e-12}]
} -match numbers -result {12500 1}

test cycles-2.1 {no output edge fails} -body {
    loop::edge_window {} 6350e-12 10
} -returnCodes error -match glob -result {loop: no 4x output edge in the window}

test cycles-2.2 {missing output column fails} -body {
    set data [loop_case]
    loop::cycle_figures [dict remove $data v(outn)] [loop::step $data 4.5 10]
} -returnCodes error -match glob -result {*}

test cycles-2.3 {missing supply column fails} -body {
    set data [loop_case]
    loop::cycle_figures [dict remove $data i(vvdd)] [loop::step $data 4.5 10]
} -returnCodes error -match glob -result {*}

# STEP OF THE TRANSISTOR CYCLES
# At ff the cycles once started 5.79 ps against a fitted static error of 5.05 ps.

test landed-1.1 {a step of 13 ps from the fit start passes} -body {
    loop::check_step -13.03 3
} -result {}

test landed-2.1 {a step of under a picosecond fails} -body {
    loop::check_step 0.74 3
} -returnCodes error -match glob -result {loop: the transistor cycles start 0.74 ps from their fitted static error at cycle 3, under 6 ps*}

# CYCLES FROM A TENTH OF A PERIOD
# A band whose rising delay falls from 1.5 ns at 0 V by 0.5 ns/V, so the lock point of 1.25 ns lies at 0.5 V,
# 1.375 ns at 0.25 V and 1.125 ns at 0.75 V.

proc straight_band {} {
    set curve {{0.0 1.5e-9} {1.2 0.9e-9}}
    set line::curves [dict create 3 [list $curve $curve $curve $curve]]
    set line::shifts [dict create 3 {0 0}]
}

test tenth-1.1 {a lock point above vmid starts the line long} -setup straight_band -body {
    format %.6f [loop::tenth_vctrl 3 0.5 {vmid 0.45 vwlo 0.2 vwhi 0.8}]
} -output "note: *line long\ntenth_margin_mv = 50.0\n" -match glob -result 0.250000

test tenth-1.2 {a lock point below vmid starts the line short} -setup straight_band -body {
    format %.6f [loop::tenth_vctrl 3 0.5 {vmid 0.55 vwlo 0.2 vwhi 0.85}]
} -output "note: *line short\ntenth_margin_mv = 100.0\n" -match glob -result 0.750000

test tenth-1.3 {a start beyond the low threshold reads a negative margin} -setup straight_band -body {
    format %.6f [loop::tenth_vctrl 3 0.5 {vmid 0.45 vwlo 0.3 vwhi 0.8}]
} -output "*tenth_margin_mv = -50.0\nnote: that start lies 50.0 mV beyond*" -match glob -result 0.250000

test tenth-1.4 {a start beyond the high threshold reads a negative margin} -setup straight_band -body {
    format %.6f [loop::tenth_vctrl 3 0.5 {vmid 0.55 vwlo 0.2 vwhi 0.7}]
} -output "*tenth_margin_mv = -50.0\n*" -match glob -result 0.750000

test tenth-2.3 {a band that does not reach the start fails} -setup {
    set curve {{0.0 1.3e-9} {1.2 0.9e-9}}
    set line::curves [dict create 3 [list $curve $curve $curve $curve]]
    set line::shifts [dict create 3 {0 0}]
} -body {
    loop::tenth_vctrl 3 0.5 {vmid 0.45 vwlo 0.0 vwhi 1.2}
} -returnCodes error -match glob -result {loop: band 3 does not reach 1375 ps*}

# STEADY DELAY FOR THE MODEL
# Taps of a line whose delay is 1300 ps for edges that enter before 14 ns and 1200 ps for later ones, with holds
# of 12 periods (15 ns), sampled every 5 ps; each tap k is the reference sine delayed by k/8 of the line.

proc held_case {} {
    set period 1.25e-9
    set data [dict create time {}]
    for {set i 0} {$i <= 6000} {incr i} {
        set t [expr {$i * 5e-12}]
        dict lappend data time $t
        foreach tap {0 2 4 6 8} {
            set delay [expr {$t - $tap * 1300e-12 / 8 < 14e-9 ? 1300e-12 : 1200e-12}]
            set level [expr {0.1 * sin(2 * acos(-1) * ($t - $tap * $delay / 8) / $period)}]
            dict lappend data v(t${tap}p) $level
            dict lappend data v(t${tap}n) [expr {-$level}]
        }
    }
    return $data
}

test held-1.1 {the last four flights of each hold} -body {
    concat {*}[lmap pair [loop::held_delays [held_case] {0.45 0.65}] {list [lindex $pair 0] [expr {1e12 * [lindex $pair 1]}]}]
} -match numbers -result {0.45 1300 0.65 1200}

test held-1.2 {points spread over the range with a margin either side} -body {
    loop::held_points 0.44 0.62
} -match numbers -result {0.4 0.465 0.53 0.595 0.66}

test held-2.1 {a hold with too few flights fails} -body {
    loop::held_delays [held_case] {0.45 0.55 0.65}
} -returnCodes error -match glob -result {loop: the line held at 0.6500 V passed 0 whole flights at the end of its hold, 4 needed}

test held-2.2 {a missing tap fails} -body {
    loop::held_delays [dict remove [held_case] v(t8n)] {0.45 0.65}
} -returnCodes error -match glob -result {*}

# PUMP BIAS AT THE START
# A table of the bias run, {vctrl ibp ...}, read between its points.

test ibp-1.1 {ibp between two points} -body {
    loop::ibp_at {0.4 120e-6 0.45 126e-6 0.5 134e-6} 0.44
} -match numbers -result 124.8e-6

test ibp-1.2 {ibp on a point, in the upper half of the table} -body {
    loop::ibp_at {0.4 120e-6 0.45 126e-6 0.5 134e-6} 0.475
} -match numbers -result 130e-6

test ibp-2.1 {a vctrl beyond the table fails} -body {
    loop::ibp_at {0.4 120e-6 0.45 126e-6} 0.52
} -returnCodes error -match glob -result {loop: no pump bias at 0.52 V:*}

test ibp-2.2 {a garbled current fails} -body {
    loop::ibp_at {0.4 120e-6 0.45 nan 0.5 134e-6} 0.42
} -returnCodes error -result {loop: the pump bias table holds {0.45 nan}}

test ibp-2.3 {a current of the wrong sign fails} -body {
    loop::ibp_at {0.4 -120e-6 0.45 126e-6} 0.42
} -returnCodes error -result {loop: the pump bias table holds {0.4 -120e-6}}

test ibp-2.4 {one point is too few} -body {
    loop::ibp_at {0.4 120e-6} 0.4
} -returnCodes error -result {loop: 1 points in the pump bias table, two or more needed}

# AGREEMENT OF THE TWO SIDES
# Errors of eleven cycles as {time error} pairs; the contraction runs from cycle 3, the loop's latency.

proc geometric {start a {count 11}} {
    set pairs {}
    for {set n 0} {$n < $count} {incr n} {
        lappend pairs [list [expr {$n * 1.25e-9}] [expr {$start * pow($a, $n) * 1e-12}]]
    }
    return $pairs
}

proc largest_share {a b} {
    set largest 0.0
    for {set n 0} {$n <= 10} {incr n} {
        set largest [expr {max($largest, abs(pow($a, $n) - pow($b, $n)))}]
    }
    return [expr {100 * $largest}]
}

test contraction-1.1 {a geometric step of 0.9 a cycle} -body {
    loop::contraction [geometric 125 0.9]
} -match numbers -result 0.9

test contraction-1.2 {only cycles 3 and 10 count, a short line reads the same} -body {
    set errors [geometric -125 0.9]
    lset errors 1 1 -200e-12
    lset errors 5 1 -1e-12
    loop::contraction $errors
} -match numbers -result 0.9

test contraction-2.1 {an error that grows is no correction} -body {
    loop::contraction [geometric 125 1.02]
} -returnCodes error -match glob -result {loop: the error goes from 132.65 to 152.37 ps, which is no correction}

test contraction-2.2 {an error that crosses zero is no correction} -body {
    loop::contraction [geometric 125 -0.9]
} -returnCodes error -match glob -result {*which is no correction}

test contraction-2.3 {four errors are too few} -body {
    loop::contraction [geometric 125 0.9 4]
} -returnCodes error -match glob -result {loop: 4 phase errors, more than 4 needed for a contraction}

test contraction-2.4 {a garbled error fails} -body {
    set errors [geometric 125 0.9]
    lset errors 10 1 12x
    loop::contraction $errors
} -returnCodes error -match glob -result {*}

test agreement-1.1 {a model that corrects 12 % against 10 % is 20 % off} -body {
    set result [loop::agreement [geometric 125 0.9] [geometric 125 0.88]]
    lmap name {transistor_pct model_pct correction_pct sequence_pct} {dict get $result $name}
} -match numbers -result [list 10 12 20 [largest_share 0.9 0.88]]

test agreement-1.2 {the same sides the other way round} -body {
    set result [loop::agreement [geometric 125 0.88] [geometric 125 0.9]]
    lmap name {transistor_pct model_pct correction_pct sequence_pct} {dict get $result $name}
} -match numbers -result [list 12 10 [expr {100 * 0.02 / 0.12}] [largest_share 0.9 0.88]]

test agreement-1.3 {half the correction reads 50 %} -body {
    dict get [loop::agreement [geometric -125 0.9] [geometric -125 0.95]] correction_pct
} -match numbers -result 50

test agreement-1.4 {the largest difference may come first} -body {
    set model [geometric 125 0.9]
    lset model 0 1 135e-12
    dict get [loop::agreement [geometric 125 0.9] $model] sequence_pct
} -match numbers -result 8

test agreement-2.1 {a side that does not correct fails} -body {
    loop::agreement [geometric 125 0.9] [geometric 125 1.02]
} -returnCodes error -match glob -result {*which is no correction}

test agreement-2.2 {sequences of other lengths fail} -body {
    loop::agreement [geometric 125 0.9] [geometric 125 0.9 10]
} -returnCodes error -match glob -result {loop: 11 transistor errors against 10 of the model}

test agreement-2.3 {a start at zero error fails} -body {
    loop::agreement [geometric 0 0.9] [geometric 0 0.9]
} -returnCodes error -match glob -result {loop: the transistor cycles start at zero error}

test first-1.1 {first errors 4.8 % apart pass} -body {
    loop::check_first -125e-12 -119e-12
} -match numbers -result 4.8

test first-1.2 {a model start further out reads the same share} -body {
    loop::check_first -125e-12 -131e-12
} -match numbers -result 4.8

test first-2.1 {first errors 8 % apart fail} -body {
    loop::check_first 125e-12 135e-12
} -returnCodes error -match glob -result {loop: at one vctrl the model starts at 135.00 ps and the transistor cycles at 125.00 ps, 8.0 % apart, over 5 %}

test first-2.2 {a model start of the other sign fails} -body {
    loop::check_first 125e-12 -125e-12
} -returnCodes error -match glob -result {*200.0 % apart*}

# LOGIC IN THE SETTLING RUN

test logic-1.1 {the band override of band 3 goes to register 1} -body {
    set lines [split [loop::logic_lines 3 0.55] \n]
    list [lsearch -inline $lines {vaddr0 *}] [lsearch -inline $lines {vaddr1 *}] [lsearch -inline $lines {vdata7 *}] \
        [lsearch -inline $lines {vdata5 *}] [lsearch -inline $lines {vdata4 *}] [lsearch -inline $lines {vdata6 *}]
} -result {{vaddr0 addr0 0 1.2} {vaddr1 addr1 0 0} {vdata7 data7 0 1.2} {vdata5 data5 0 1.2} {vdata4 data4 0 1.2} {vdata6 data6 0 0}}

test logic-1.2 {the preset holds vctrl until pfd_en rises} -body {
    regexp {vpreset preset 0 0.55\nspreset preset vctrl 0 en preset_switch} [loop::logic_lines 3 0.55]
} -result 1

test logic-2.1 {pfd_en rising at 47.6 ns} -body {
    loop::logic_enable [dict create time {0 47.5e-9 47.7e-9 50e-9} v(en) {0 0 1.2 1.2}]
} -match numbers -result 47.6e-9

test logic-2.2 {a pfd_en that never rises fails} -body {
    loop::logic_enable [dict create time {0 50e-9} v(en) {0 0}]
} -returnCodes error -match glob -result {loop: the logic's pfd_en never rose*}

# BEHAVIOURAL SWAPS AND THE OUTPUT PATH
# The combiner lives in line_combiner inside the line, so its swap needs copies of both under their own names.
# The netlist's block is a flat extraction, which the combiner's instance names and nets split.
set env(SIGNOFF_NETLIST) [file join $here cases extraction line_combiner.spice]

test split-1.1 {the line's part keeps the stage and the tap wiring, the combiner's takes its devices and ports} -body {
    lassign [loop::split_block] line combiner ports
    list [lmap text $line {lindex $text 0}] [lmap text $combiner {lindex $text 0}] [llength $ports]
} -result {{X1 Xst1_xq1 Xst1_xqt Xst1_xmp1 Cw0 Cw4} {X2 X3 Xcomb_xmuxa0_xq_xp Xcomb_xsel Xcload8_xq1 Cw1 Cw2 Cw3} 28}

test split-1.2 {an instance's nets stop at its model} -body {
    list [loop::device_nets {Xst1_xmp1 t1n vpg vcc vcc sg13_hv_pmos w=24u l=0.5u ng=6}] \
        [loop::device_nets {Cw1 xcomb_b0p t0p 1.2e-16}] [loop::device_nets {.ends line_combiner}]
} -result {{t1n vpg vcc vcc} {xcomb_b0p t0p} {}}

test split-1.3 {the mode and output ports belong to the combiner alone} -body {
    lindex [loop::combiner_instances] 1
} -result {m0 m1 outp outn}

test swap-1.1 {a behavioural combiner on the transistor line} -body {
    set text [loop::top_text {combiner outbuf div8 div4}]
    set lines [split $text \n]
    list [llength [lsearch -all $lines {.subckt line_combiner_mixed *}]] [llength [lsearch -all $lines {.subckt line_mixed *}]] \
        [lindex [lsearch -inline $lines {xcomb *}] end] [lindex [lsearch -inline $lines {xcload8 *}] end] \
        [lindex [lsearch -inline $lines {xlc *}] end] [lindex [lsearch -inline $lines {xline *}] end] \
        [lindex [lsearch -inline $lines {Xst1_xq1 *}] end] [lindex [lsearch -inline $lines {xout *}] end] \
        [llength [lsearch -all $lines {Xcomb_*}]] [llength [lsearch -all $lines {* xcomb_*}]]
} -result {1 1 combiner_b combiner_load_b line_combiner_mixed line_mixed nx=1 outbuf_b 0 0}

test swap-1.2 {the behavioural line holds its own combiner} -body {
    set lines [split [loop::top_text {line combiner outbuf div8 div4} "fit_code=3"] \n]
    list [llength [lsearch -all $lines {.subckt line_*}]] [lrange [lsearch -inline $lines {xline *}] end-9 end]
} -result {0 {ibp m0 m1 combp combn vcc vdd gnd line_b fit_code=3}}

test swap-1.3 {the transistor deck keeps every block} -body {
    set lines [split [loop::top_text {}] \n]
    list [llength [lsearch -all $lines {*_mixed*}]] [llength [lsearch -all $lines {*_b}]]
} -result {0 0}

test output-1.1 {the output path nests the combiner's part as in the whole deck} -body {
    set lines [split [loop::output_lines] \n]
    list [lindex [lsearch -inline $lines {Xcomb_xsel *}] 0] [lindex [lsearch -inline $lines {Cw2 *}] 2] \
        [lindex [lsearch -inline $lines {Cw1 *}] 2] [llength [lsearch -all $lines {Xst1*}]] \
        [lindex [lsearch -inline $lines {xlc *}] end] [lindex [lsearch -inline $lines {xline *}] end] \
        [lindex [lsearch -inline $lines {xout *}] end] [lindex [lsearch -inline $lines {xdiv8 *}] end] \
        [lindex [lsearch -inline $lines {xconvmon *}] end] [lindex [lsearch -inline $lines {xdiv4 *}] end] \
        [llength [lsearch -all $lines {cw_comb*}]]
} -result {Xcomb_xsel gnd t0p 0 line_combiner_output output_line outbuf div8 c2c div4 2}

test output-1.2 {the output path's nodes replace those of the state run, the line's stay} -body {
    loop::with_output {xdut.xline.xlc.xcomb.s 1 xdut.xline.xlc.xst1_tail 2 xdut.combp 3 xdut.t0p 4 xdut.xout.fp 5
        xdut.xconvref.op 6 outp 7 vctrl 8} \
        {xdut.xline.xlc.xcomb_b0p 11 xdut.xline.xlc.xcload8_tail 12 xdut.combp 13 xdut.t0p 14 xdut.xout.fp 15
        outp 17 xdut.d8p 18}
} -result {xdut.xline.xlc.xst1_tail 2 xdut.t0p 4 xdut.xconvref.op 6 vctrl 8 xdut.xline.xlc.xcomb_b0p 11 xdut.xline.xlc.xcload8_tail 12 xdut.combp 13 xdut.xout.fp 15 outp 17 xdut.d8p 18}

test output-1.3 {line decks take the output path's state under their own names} -body {
    loop::line_deck_output {xdut.xline.xlc.xcomb_b0p 11 xdut.combp 13 xdut.xout.fp 15 outp 17 xdut.d8p 18
        xdut.xdiv8.q 19}
} -result ".ic v(xdut.xlc.xcomb_b0p)=11\n.ic v(combp)=13\n.ic v(xoutbuf.fp)=15\n.ic v(outp)=17"

test state-1.1 {the line state keeps the line's nodes and drops the behavioural combiner's and the output's} -body {
    set path [makeFile ".ic v(xdut.xlc.xst1.tail)=0.8\n.ic v(xdut.xlc.xcomb.s)=0.3\n.ic v(combp)=2.5\n.ic v(xoutbuf.fp)=1.6\n.ic v(t0p)=2.3\n.ic v(xdut.xbias.vsw)=2.25" state.ic]
    loop::line_state_only $path
    set file [open $path]
    set text [read $file]
    close $file
    string trim $text
} -result ".ic v(xdut.xlc.xst1.tail)=0.8\n.ic v(t0p)=2.3\n.ic v(xdut.xbias.vsw)=2.25"

test aid-1.1 {the aid that a trial deck was written with is the one that served} -body {
    set dir [makeDirectory aids]
    set deck [file join $dir trial3.sp]
    set attempts $loop::aids
    set served {}
    foreach aid [list {.option rshunt=1e10} "" {.option rshunt=1e12 @NODESET@}] {
        set text "trial\n[string map [list @NODESET@ "\n.include [file join $dir nodeset.inc]"] $aid]\n.control\n.endc"
        set file [open $deck w]
        puts $file $text
        close $file
        lappend served [spice::served_aid $deck $attempts fallback]
    }
    set served
} -cleanup {
    removeDirectory aids
} -result {{.option rshunt=1e10} fallback {.option rshunt=1e12 @NODESET@}}

# DRIFT AFTER THE SEARCH
# Each band's curve is a line: rise delay = base(code) - 0.4 ns/V * vctrl, with the window from 0.4 to 0.8 V.
proc drift_setup {bases} {
    set ::drift_bases $bases
    set ::drift_measured {}
    set loop::period 1.25e-9
    set loop::levels [dict create vwlo 0.4 vwhi 0.8 vmid 0.6]
    set ::env(SIGNOFF_VDD) 1.2
    foreach name {measure_band rise_delay} {
        rename loop::$name loop::real_$name
    }
    proc loop::measure_band {dir code} {lappend ::drift_measured $code}
    proc loop::rise_delay {code volts} {expr {[lindex $::drift_bases $code] - 0.4e-9 * $volts}}
}

proc drift_cleanup {} {
    foreach name {measure_band rise_delay} {
        rename loop::$name {}
        rename loop::real_$name loop::$name
    }
}

test drift-1.1 {a lock point inside the window keeps the searched band} -setup {
    drift_setup {2.0e-9 1.8e-9 1.6e-9 1.49e-9 1.3e-9 1.2e-9 1.1e-9 1.0e-9}
} -body {
    list [loop::drift_band . 3] $::drift_measured
} -cleanup {
    drift_cleanup
} -result {3 3} -output "drift_steps = 0\n"

test drift-1.2 {a lock point above vwhi steps to the shorter band, one below vwlo to the longer} -setup {
    drift_setup {2.0e-9 1.8e-9 1.6e-9 1.58e-9 1.45e-9 1.2e-9 1.1e-9 1.0e-9}
} -body {
    set up [loop::drift_band . 3]
    set ::drift_bases {2.0e-9 1.8e-9 1.6e-9 1.45e-9 1.35e-9 1.2e-9 1.1e-9 1.0e-9}
    set down [loop::drift_band . 4]
    list $up $down $::drift_measured
} -cleanup {
    drift_cleanup
} -result {4 3 {3 4 4 3}} -output "drift_steps = 1\ndrift_steps = 1\n"

test drift-1.3 {a band out of reach at both rails moves by its delay, and a band pair that hands back fails} -setup {
    drift_setup {2.0e-9 1.8e-9 1.6e-9 1.9e-9 1.0e-9 1.2e-9 1.1e-9 1.0e-9}
} -body {
    loop::drift_band . 3
} -cleanup {
    drift_cleanup
} -returnCodes error -result {loop: no band holds one period inside the comparator window after 1 drift steps}

cleanupTests
