package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]

test combiner-0 {benches/combiner.tcl sources} -body {
    source [file join $here .. benches combiner.tcl]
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

# LINE DELAY
# Taps 0 to 8 at 1250 ps, 5 ps samples up to 12 ns, the stage delays given in ps for taps 2, 4, 6 and 8.
# Every crossing falls on a sample. A tap list with unequal stages gives the sum all the same.
proc taps {offsets} {
    set data [dict create time {}]
    foreach tap {0 2 4 6 8} {
        dict set data v(t${tap}p) {}
        dict set data v(t${tap}n) {}
    }
    for {set i 0} {$i <= 2400} {incr i} {
        set t [expr {$i * 5e-12}]
        dict lappend data time $t
        foreach tap {0 2 4 6 8} offset [concat 0 $offsets] {
            set level [expr {0.125 * sin(2 * acos(-1) * ($t - $offset * 1e-12) / 1250e-12)}]
            dict lappend data v(t${tap}p) [expr {2.375 + $level}]
            dict lappend data v(t${tap}n) [expr {2.375 - $level}]
        }
    }
    return $data
}

test delay-1.1 {a line of one period} -body {
    expr {1e12 * [combiner::line_delay [taps {310 625 935 1250}] 2e-9]}
} -match numbers -result 1250

test delay-1.2 {a line of 1.6 periods} -body {
    expr {1e12 * [combiner::line_delay [taps {500 1000 1500 2000}] 2e-9]}
} -match numbers -result 2000

test delay-1.3 {a line of 0.9 periods, unequal stages} -body {
    expr {1e12 * [combiner::line_delay [taps {200 600 850 1125}] 2e-9]}
} -match numbers -result 1125

test delay-1.4 {rising edges of a tap} -body {
    lrange [lmap t [combiner::edges [taps {310 625 935 1250}] t2 rise] {expr {$t * 1e12}}] 0 2
} -match numbers -result {310 1560 2810}

test delay-2.1 {no sample after the start fails} -body {
    combiner::line_delay [taps {310 625 935 1250}] 11e-9
} -returnCodes error -match glob -result {combiner: no line delay sample after*}

test delay-2.2 {missing tap column fails} -body {
    combiner::line_delay [dict remove [taps {310 625 935 1250}] v(t4p)] 2e-9
} -returnCodes error -match glob -result {no column v(t4p)*}

# LOCK AND OFFSET STEPS
# A stand-in for the 4x run: a line whose delay falls 0.9 ns/V, bent a little, through 1250 ps at 0.47 V.
proc line_at {vctrl} {
    set x [expr {$vctrl - 0.47}]
    return [expr {1250e-12 - 0.9e-9 * $x + 2e-9 * $x * $x}]
}
proc stand_in {} {
    rename combiner::run combiner::spice_run
    proc combiner::run {name code vctrl mode} {
        lappend ::runs $name
        return [dict create vctrl $vctrl delay [line_at $vctrl]]
    }
}
proc restore {} {
    rename combiner::run {}
    rename combiner::spice_run combiner::run
}

test secant-1.1 {falling delay gives its slope} -body {
    combiner::secant {0.5 1250e-12} {0.51 1241e-12} -1e-9
} -match numbers -result -0.9e-9

test secant-1.2 {rising delay or one point gives the fallback} -body {
    list [combiner::secant {0.5 1250e-12} {0.51 1251e-12} -1e-9] [combiner::secant {0.5 1250e-12} {0.5 1240e-12} -1e-9]
} -match numbers -result {-1e-9 -1e-9}

test lock-1.1 {the 4x run is moved until it reads one period} -setup {
    stand_in
    set ::runs {}
} -body {
    lassign [combiner::lock_run 5 0.50 -1.5e-9] lock vctrl
    list [expr {abs([dict get $lock delay] - 1250e-12) <= 3e-12}] [expr {[llength $::runs] > 1}]
} -cleanup {
    restore
} -result {1 1}

test lock-1.2 {a line that does not move fails} -setup {
    rename combiner::run combiner::spice_run
    proc combiner::run {name code vctrl mode} {
        return [dict create vctrl $vctrl delay 1300e-12]
    }
} -body {
    combiner::lock_run 5 0.50 -1e-9
} -cleanup {
    restore
} -returnCodes error -match glob -result {combiner: the 4x run missed one period*}

test offset-1.1 {an offset run lands within 1.5 ps of its target} -setup {
    stand_in
} -body {
    set short [combiner::offset_run final4x_short 5 0.47 1250e-12 -1.4e-9 1242e-12]
    expr {abs([dict get $short delay] - 1242e-12) <= 1.5e-12}
} -cleanup {
    restore
} -result 1

test offset-1.2 {an offset run that cannot land fails} -setup {
    rename combiner::run combiner::spice_run
    proc combiner::run {name code vctrl mode} {
        return [dict create vctrl $vctrl delay 1250e-12]
    }
} -body {
    combiner::offset_run final4x_long 5 0.47 1250e-12 -1e-9 1258e-12
} -cleanup {
    restore
} -returnCodes error -match glob -result {combiner: final4x_long missed 1258.0 ps*}

test offset-2.1 {a try that passes no edge to t8 fails plainly} -setup {
    rename combiner::run combiner::spice_run
    proc combiner::run {name code vctrl mode} {
        return [dict create vctrl $vctrl delay {} from 5e-9]
    }
} -body {
    combiner::offset_run final4x_short 5 0.47 1250e-12 -1e-9 1242e-12
} -cleanup {
    restore
} -returnCodes error -result {combiner: final4x_short passed no edge from t0 to t8 after 5.00 ns}

# AIDS
proc deck_with {aid} {
    set dir [makeDirectory combiner-aids]
    set path [file join $dir final4x.sp]
    set text [string map [list @NODESET@ "\n.include [file join $dir nodeset.inc]"] $aid]
    set file [open $path w]
    puts $file "combiner bench: final4x\n.include line.sp\n$text\nvvcc vcc 0 2.5\n.end"
    close $file
    return $path
}

test aid-1.1 {the nodeset aid is told from the plain one} -body {
    set plain {.option klu rshunt=1e10}
    set nodeset {.option klu rshunt=1e10 @NODESET@}
    list [spice::served_aid [deck_with $nodeset] $combiner::aids none] \
        [spice::served_aid [deck_with $plain] $combiner::aids none]
} -result {{.option klu rshunt=1e10 @NODESET@} {.option klu rshunt=1e10}}

test aid-1.2 {a deck with no aid of the list keeps the fallback} -body {
    spice::served_aid [deck_with {.option gmin=1e-12}] $combiner::aids none
} -result none

# SEARCH START
proc search_stand_in {delay} {
    rename combiner::run combiner::spice_run
    proc combiner::run [list name code vctrl mode] [string map [list @DELAY@ $delay] {
        lappend ::runs [list $code $vctrl]
        return [dict create code $code vctrl $vctrl delay @DELAY@ vwlo 0.43 vwhi 0.78]
    }]
}

# A line that falls 1 ns/V through 1050 ps at 0.65 V in band 3 and 900 ps in band 4, as in a sample whose line is
# too short in every band. Band 3 passes no edge below 0.5 V.
proc short_line_stand_in {} {
    rename combiner::run combiner::spice_run
    proc combiner::run {name code vctrl mode} {
        lappend ::runs [list $name $code [format %.3f $vctrl]]
        set delay [expr {(900 + 150 * (4 - $code)) * 1e-12 - 1e-9 * ($vctrl - 0.65)}]
        if {$code == 3 && $vctrl < 0.5} {
            set delay {}
        }
        return [dict create code $code vctrl $vctrl delay $delay vwlo 0.43 vwhi 0.78]
    }
}

test start-1.1 {a listed corner starts from its lock point, another from band 5 at 0.65 V} -setup {
    search_stand_in 1250.2e-12
    set ::runs {}
} -body {
    set ::env(SIGNOFF_CORNER) tt
    combiner::lock
    set ::env(SIGNOFF_CORNER) sf
    combiner::lock
    set ::runs
} -cleanup {
    restore
    unset ::env(SIGNOFF_CORNER)
} -result [list [lrange [dict get $combiner::starts tt] 0 1] {5 0.65}]

test start-1.2 {a line too slow in every band fails the search} -setup {
    search_stand_in {{}}
    set ::runs {}
} -body {
    set ::env(SIGNOFF_CORNER) tt
    combiner::lock
} -cleanup {
    restore
    unset ::env(SIGNOFF_CORNER)
} -returnCodes error -result {combiner: no band reaches one period inside the window}

test start-2.1 {a search sent back into a band it left the other way ends with the closest run} -setup {
    short_line_stand_in
    set ::runs {}
    set ::env(SIGNOFF_CORNER) tt
} -body {
    set code [catch {combiner::lock} message options]
    lassign [dict get $options -errorcode] class kind closest
    list $code $message $class $kind [dict get $closest code] [format %.3f [dict get $closest vctrl]] \
        [format %.1f [expr {1e12 * [dict get $closest delay]}]] [llength $::runs]
} -cleanup {
    restore
    unset ::env(SIGNOFF_CORNER)
} -result {1 {combiner: no band reaches one period inside the window} COMBINER NO_LOCK 3 0.650 1050.0 3}

test start-2.2 {on the 4x deck the search stops within 3 ps, and its last run is the lock run} -setup {
    stand_in
    rename combiner::run combiner::stand_in_run
    proc combiner::run {name code vctrl mode} {
        return [dict merge [stand_in_run $name $code $vctrl $mode] {vwlo 0.43 vwhi 0.78}]
    }
    set ::runs {}
    set ::env(SIGNOFF_CORNER) tt
} -body {
    lassign [combiner::lock 4x] code vctrl delay slope run
    list $code [expr {abs($delay - 1250e-12) < 3e-12}] [expr {[dict get $run delay] == $delay}] \
        [lsort -unique $::runs]
} -cleanup {
    rename combiner::run {}
    rename combiner::stand_in_run combiner::run
    restore
    unset ::env(SIGNOFF_CORNER)
} -result {4 1 1 final4x}

test closer-1.1 {the run nearer one period wins in either order, a run without delay never} -body {
    set near [dict create delay 1252e-12 vctrl 0.5]
    set far [dict create delay 1240e-12 vctrl 0.6]
    set none [dict create delay {} vctrl 0.7]
    lmap pair [list [list $near $far] [list $far $near] [list $near $none] [list {} $none]] {
        set best [combiner::closer {*}$pair]
        expr {$best eq {} ? "none" : [dict get $best vctrl]}
    }
} -result {0.5 0.5 0.5 none}

# TAP DUTIES
# Taps t0 to t8 with 20 ps ramps, rising every 1250 ps at 10 ps past an offset of 100 ps a tap and high for the
# given percent of the period. Every ramp is linear, so each crossing is found exactly.
proc duty_taps {duties} {
    set data [dict create time {}]
    for {set i 0} {$i <= 1600} {incr i} {
        set t [expr {$i * 5e-12}]
        dict lappend data time $t
        foreach tap {0 1 2 3 4 5 6 7 8} duty $duties {
            set phase [expr {fmod($t - $tap * 100e-12 + 12500e-12, 1250e-12)}]
            set high [expr {$duty * 12.5e-12}]
            if {$phase < 20e-12} {
                set level [expr {($phase - 10e-12) / 10e-12}]
            } elseif {$phase < $high} {
                set level 1.0
            } elseif {$phase < $high + 20e-12} {
                set level [expr {1.0 - ($phase - $high) / 10e-12}]
            } else {
                set level -1.0
            }
            dict lappend data v(t${tap}p) [expr {2.35 + 0.15 * $level}]
            dict lappend data v(t${tap}n) [expr {2.35 - 0.15 * $level}]
        }
    }
    return [dict create data $data from 1e-9 stop 7.9e-9]
}

test taps-1.1 {tap duties of a line whose duty grows a percent a stage} -body {
    combiner::tap_duties [duty_taps {50 51 52 53 54 55 56 57 58}]
} -match numbers -result {50 51 52 53 54 55 56 57 58}

test taps-1.2 {a tap with p and n swapped reads the other side of 50 %} -body {
    set run [duty_taps {50 51 52 53 54 55 56 57 58}]
    set data [dict get $run data]
    set p [dict get $data v(t3p)]
    dict set data v(t3p) [dict get $data v(t3n)]
    dict set data v(t3n) $p
    dict set run data $data
    lindex [combiner::tap_duties $run] 3
} -match numbers -result 47

test taps-2.1 {a missing tap column fails} -body {
    set run [duty_taps {50 50 50 50 50 50 50 50 50}]
    dict set run data [dict remove [dict get $run data] v(t5n)]
    combiner::tap_duties $run
} -returnCodes error -match glob -result {no column v(t5n)*}

test taps-2.2 {a window with one rising edge fails} -body {
    set run [duty_taps {50 50 50 50 50 50 50 50 50}]
    dict set run from 2e-9
    dict set run stop 3e-9
    combiner::tap_duties $run
} -returnCodes error -result {combiner: 1 rising edges of t0 in the window}

# PRINTED FIGURES
proc printed {figures} {
    rename combiner::figures combiner::spice_figures
    proc combiner::figures {} $figures
    set ::printed {}
    rename ::puts ::test_puts
    proc ::puts {line} {
        lappend ::printed $line
    }
    try {
        combiner::main {}
    } finally {
        rename ::puts {}
        rename ::test_puts ::puts
        rename combiner::figures {}
        rename combiner::spice_figures combiner::figures
    }
    return $::printed
}

test main-1.1 {a sample without a lock point prints the closest run and its taps, and no duty_pct} -body {
    set ::closest [dict merge [duty_taps {51 52 53 54 55 56 57 58 60}] {code 3 vctrl 0.4412 delay 1089.2e-12}]
    set lines [printed {
        error "combiner: no band reaches one period inside the window" "" [list COMBINER NO_LOCK $::closest]
    }]
    list [lsearch -inline $lines {lock_found *}] [lsearch -inline $lines {note: *}] \
        [lsearch -inline $lines {closest_delay_ps *}] [lsearch -inline $lines {tap_duty_t8_pct *}] \
        [llength [lsearch -all $lines {tap_duty_t*}]] [lsearch -all $lines {duty_pct *}]
} -result {{lock_found = 0} {note: combiner: no band reaches one period inside the window; closest: band 3 at 0.4412 V, line 1089.2 ps} {closest_delay_ps = 1089.2} {tap_duty_t8_pct = 60} 9 {}}

test main-1.2 {a locked sample prints lock_found 1 and its duty} -body {
    set lines [printed {return [dict create duty_pct 47.5 lock_code 4 taps {50 50 50 50 50 50 50 50 51}]}]
    list [lsearch -inline $lines {lock_found *}] [lsearch -inline $lines {duty_pct *}] \
        [lsearch -inline $lines {tap_duty_t8_pct *}]
} -result {{lock_found = 1} {duty_pct = 47.5} {tap_duty_t8_pct = 51}}

test main-2.1 {any other failure still ends the bench with an error} -body {
    printed {error "combiner: the 4x run missed one period by more than 3.0 ps in 4 runs"}
} -returnCodes error -result {combiner: the 4x run missed one period by more than 3.0 ps in 4 runs}

# LOADS
# A netlist file that holds only the named subcircuits stands in for the one that signoff writes.
proc netlist_with {cells} {
    set path [makeFile [join [lmap cell $cells {string cat ".subckt $cell a b\n.ends $cell"}] \n] netlist.spice]
    set ::env(SIGNOFF_NETLIST) $path
    return $path
}

test loads-1.1 {every tap a converter input, the output outbuf and div8, no dummy combiner on t0 to t7} -setup {
    netlist_with {line_combiner c2c_load outbuf div8}
} -body {
    set lines [split [combiner::loads 4x] \n]
    list [llength [lsearch -all $lines {x* c2c_load}]] [llength [lsearch -all $lines {*combiner*}]] \
        [lsearch -inline $lines {xoutbuf *}] [lsearch -inline $lines {xdivider *}]
} -result {9 0 {xoutbuf outp_c outn_c outp outn vcc 0 outbuf} {xdivider outp_c outn_c divp divn vcc 0 div8}}

test loads-1.2 {the search deck leaves div8 out} -setup {
    netlist_with {line_combiner c2c_load outbuf div8}
} -body {
    set lines [split [combiner::loads search] \n]
    list [llength [lsearch -all $lines {xdivider *}]] [llength [lsearch -all $lines {xoutbuf *}]]
} -result {0 1}

test loads-2.1 {a netlist without the block fails} -setup {
    netlist_with {c2c_load outbuf div8}
} -body {
    combiner::loads 4x
} -returnCodes error -result {combiner: the cell line_combiner is not in the netlist}

cleanupTests
