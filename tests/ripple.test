package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]

test ripple-0 {benches/ripple.tcl sources} -body {
    source [file join $here .. benches ripple.tcl]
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

proc ps {values} {
    return [lmap value $values {expr {1e12 * $value}}]
}

# Twelve 3.2 GHz edges from an origin, with the given offsets in ps at positions 0 to 3 of each period.
proc edges {origin offsets {periods 3}} {
    set edges {}
    for {set j 0} {$j < 4 * $periods} {incr j} {
        lappend edges [expr {$origin + $j * 312.5e-12 + 1e-12 * [lindex $offsets [expr {$j % 4}]]}]
    }
    return $edges
}

# PHASE
test phase-1.1 {the phase of a grid is its offset} -body {
    ps [ripple::phase [edges 5100e-12 {0 0 0 0}] 312.5e-12]
} -match numbers -result 100

test phase-1.2 {offsets either side of zero give their mean, not a value near the spacing} -body {
    ps [ripple::phase [edges 0 {-1 3 -1 3}] 312.5e-12]
} -match numbers -result 1

test phase-2.1 {no edge fails} -body {
    ripple::phase {} 312.5e-12
} -returnCodes error -result {ripple: no edge to take a phase from}

test phase-2.2 {a garbled edge fails} -body {
    ripple::phase {1e-9 nan 2e-9} 312.5e-12
} -returnCodes error -result {phase: "nan" is not a number}

# PATTERN
test pattern-1.1 {each position keeps its own offset, in order} -body {
    lassign [ripple::pattern [edges 1e-9 {0 5 -3 2}] 1e-9 312.5e-12 4] means settle
    concat [ps $means] [ps $settle]
} -match numbers -result {0 5 -3 2 0}

test pattern-1.2 {positions count from the origin's period} -body {
    lassign [ripple::pattern [edges [expr {1e-9 + 312.5e-12}] {0 5 -3 2}] 1e-9 312.5e-12 4] means
    ps $means
} -match numbers -result {2 0 5 -3}

test pattern-1.3 {a position that moves between periods shows in the settling spread} -body {
    set edges [edges 1e-9 {0 5 -3 2}]
    lset edges 5 [expr {[lindex $edges 5] + 2e-12}]
    lassign [ripple::pattern $edges 1e-9 312.5e-12 4] means settle
    concat [ps $means] [ps $settle]
} -match numbers -result [list 0 [expr {5 + 2 / 3.0}] -3 2 2]

test pattern-2.1 {a missing position fails} -body {
    ripple::pattern [lrange [edges 1e-9 {0 5 -3 2}] 0 2] 1e-9 312.5e-12 4
} -returnCodes error -result {ripple: no edge at position 3 of 4 in the window}

test pattern-2.2 {an edge far from the grid fails} -body {
    ripple::pattern [edges 1e-9 {0 60 0 0}] 1e-9 312.5e-12 4
} -returnCodes error -match glob -result {ripple: an edge at * lies 60.0 ps from its place on the grid}

test pattern-2.3 {a garbled edge fails} -body {
    ripple::pattern {1e-9 inf} 1e-9 312.5e-12 4
} -returnCodes error -result {pattern: "inf" is not a number}

# SPREAD
test spread-1.1 {patterns taken together, in either order} -body {
    ps [list [ripple::spread {{0 5e-12 -3e-12 2e-12} {1e-12 7e-12 -2e-12 2e-12}}] \
        [ripple::spread {{1e-12 7e-12 -2e-12 2e-12} {0 5e-12 -3e-12 2e-12}}]]
} -match numbers -result {10 10}

test spread-2.1 {no pattern fails} -body {
    ripple::spread {}
} -returnCodes error -result {ripple: no pattern to spread}

# DECK
proc netlist_with {cells} {
    set path [makeFile [join [lmap cell $cells {string cat ".subckt $cell a b\n.ends $cell"}] \n] netlist.spice]
    set ::env(SIGNOFF_NETLIST) $path
    return $path
}

proc deck_setup {} {
    netlist_with {line_combiner c2c_load outbuf div8}
    array set ::env {SIGNOFF_VCC 2.5 SIGNOFF_VDD 1.2 SIGNOFF_HEADER header.spice SIGNOFF_DIR /nonexistent}
}

test deck-1.1 {a ripple deck moves vcc and holds vctrl on the loop capacitor} -setup {
    deck_setup
    set ripple::supply 2.52
} -body {
    set lines [split [combiner::deck_body crest 3 0.55 4x 10e-12 7.9e-9 v(outp)] \n]
    list [lsearch -inline $lines {vvcc *}] [lsearch -inline $lines {xcloop *}] [lsearch -inline $lines {.ic *}] \
        [lsearch -inline $lines {vctl *}] [lsearch -inline $lines {vcommon *}]
} -cleanup {
    set ripple::supply ""
} -result {{vvcc vcc 0 2.52} {xcloop vctrl 0 cap_cmim w=30.5u l=30.5u} {.ic v(vctrl)=0.55} {} {vcommon common 0 2.2}}

test deck-1.2 {the lock run keeps the corner's vcc, the search deck its vctrl source} -setup {
    deck_setup
} -body {
    set lock [split [combiner::deck_body final4x 3 0.55 4x 10e-12 7.9e-9 v(outp)] \n]
    set search [split [combiner::deck_body search 3 0.55 4x 20e-12 7.8e-9 v(t0p)] \n]
    list [lsearch -inline $lock {vvcc *}] [lsearch -inline $lock {xcloop *}] [lsearch -inline $search {vctl *}] \
        [lsearch -inline $search {xcloop *}]
} -result {{vvcc vcc 0 2.5} {xcloop vctrl 0 cap_cmim w=30.5u l=30.5u} {vctl vctrl 0 0.55} {}}

test deck-1.3 {a ripple from its trough goes on the vcc source as written} -setup {
    deck_setup
    set ripple::supply "sin(2.5 0.020 1e+07 0 0 -90)"
} -body {
    lsearch -inline [split [combiner::deck_body ripple 3 0.55 4x 10e-12 35.4e-9 v(outp)] \n] {vvcc *}
} -cleanup {
    set ripple::supply ""
} -result {vvcc vcc 0 sin(2.5 0.020 1e+07 0 0 -90)}

# STAND-IN RUNS
# The runs stand in as 4x outputs with a 20 ps ramp through each rising edge, which sits at the given offset
# from its place on a 3.2 GHz grid from 1.25 ns, plus what a shift command gives for its position and place,
# and a step down half a period later.
proc output_run {offsets delay {stop 7.9e-9} {shift ""} {vctrl 0.55}} {
    set time {}
    set outp {}
    set outn {}
    for {set i 0} {$i <= round($stop / 5e-12)} {incr i} {
        set t [expr {$i * 5e-12}]
        lappend time $t
        set j [expr {round(($t - 1.25e-9) / 312.5e-12)}]
        set place [expr {1.25e-9 + $j * 312.5e-12}]
        set edge [expr {$place + 1e-12 * [lindex $offsets [expr {$j % 4}]]}]
        if {$shift ne ""} {
            set edge [expr {$edge + 1e-12 * [{*}$shift [expr {$j % 4}] $place]}]
        }
        set level [expr {0.15 * max(-1.0, min(1.0, ($t - $edge) / 20e-12))}]
        lappend outp [expr {2.35 + $level}]
        lappend outn [expr {2.35 - $level}]
    }
    set data [dict create time $time v(outp) $outp v(outn) $outn v(vctrl) [lrepeat [llength $time] $vctrl]]
    return [dict create data $data from 5e-9 stop $stop delay $delay]
}

proc figures_stand_in {crest trough} {
    rename combiner::lock combiner::spice_lock
    rename combiner::lock_run combiner::spice_lock_run
    rename combiner::run combiner::spice_run
    proc combiner::lock {} {return {3 0.55 1250e-12 -1e-9}}
    proc combiner::lock_run {code vctrl slope} {
        return [list [output_run {0 5 -3 2} 1250e-12] $vctrl $slope]
    }
    proc combiner::run [list name code vctrl mode] [string map [list @CREST@ $crest @TROUGH@ $trough] {
        lappend ::supplies $ripple::supply
        if {$name eq "crest"} {
            return [output_run {@CREST@} 1254e-12]
        }
        return [output_run {@TROUGH@} 1246e-12]
    }]
    set ::supplies {}
    set ::env(SIGNOFF_DIR) [makeDirectory ripple-figures]
    set ::env(SIGNOFF_VCC) 2.5
}

proc figures_restore {} {
    foreach name {lock lock_run run} {
        rename combiner::$name {}
        rename combiner::spice_$name combiner::$name
    }
}

# FIXED-VCC RUNS
test static-1.1 {a crest 2 ps late and a trough 2 ps early add 4 ps to 8 ps} -setup {
    figures_stand_in {2 7 -1 4} {-2 3 -5 0}
} -body {
    set result [ripple::static_figures]
    concat [lmap name {static_dj_steady_ps static_dj_ripple_ps static_dj_added_ps static_shift_0_ps
            static_shift_1_ps static_shift_2_ps static_shift_3_ps static_delay_crest_ps static_delay_trough_ps} {
        dict get $result $name
    }] $::supplies
} -cleanup {
    figures_restore
} -match numbers -result {8 12 4 4 4 4 4 1254 1246 2.52 2.48}

test static-1.2 {shifts of opposite sign at two positions, crest and trough swapped} -setup {
    figures_stand_in {0 5 -6 2} {0 5 0 2}
} -body {
    set result [ripple::static_figures]
    lmap name {static_dj_steady_ps static_dj_ripple_ps static_dj_added_ps static_shift_2_ps} {dict get $result $name}
} -cleanup {
    figures_restore
} -match numbers -result {8 11 3 -6}

test static-1.3 {the same shift on the trough side gives the same figure} -setup {
    figures_stand_in {0 5 0 2} {0 5 -6 2}
} -body {
    set result [ripple::static_figures]
    lmap name {static_dj_steady_ps static_dj_ripple_ps static_dj_added_ps static_shift_2_ps} {dict get $result $name}
} -cleanup {
    figures_restore
} -match numbers -result {8 11 3 6}

test static-2.1 {a run without output edges fails} -setup {
    figures_stand_in {2 7 -1 4} {-2 3 -5 0}
    proc combiner::run {name code vctrl mode} {
        set run [output_run {0 0 0 0} 1250e-12]
        dict set run data v(outp) [lrepeat 1581 2.0]
        return $run
    }
} -body {
    ripple::static_figures
} -cleanup {
    figures_restore
} -returnCodes error -result {ripple: 0 rising output edges in the window, under two reference periods}

# PLACES AND FIT
proc edges_stand_in {edges} {
    rename combiner::edges combiner::measured_edges
    proc combiner::edges {data name direction} [list return $edges]
}
proc edges_restore {} {
    rename combiner::edges {}
    rename combiner::measured_edges combiner::edges
}
set grid_run [dict create data [dict create time {0 1e-9 2e-9} v(outp) {0 0 0} v(outn) {0 0 0}] stop 2e-9]

test places-1.1 {offsets by place on the grid, from a time on} -setup {
    edges_stand_in {0.3135e-9 0.621e-9 1.5565e-9}
} -body {
    dict map {j offset} [ripple::places $grid_run 0.5e-9 1e-12 312.5e-12] {expr {1e12 * $offset}}
} -cleanup {
    edges_restore
} -match numbers -result {2 -5 5 -7}

test places-2.1 {an edge far from the grid fails} -setup {
    edges_stand_in {0.621e-9 1.5e-9}
} -body {
    ripple::places $grid_run 0.5e-9 1e-12 312.5e-12
} -cleanup {
    edges_restore
} -returnCodes error -result {ripple: an edge at 1500.0 ps lies -63.5 ps from its place on the grid}

proc fit_points {a b {count 24}} {
    set points {}
    for {set i 0} {$i < $count} {incr i} {
        set angle [expr {0.35 + 1.9 * $i / ($count - 1)}]
        set x [expr {-cos($angle)}]
        set y [expr {sin($angle)}]
        lappend points [list $x $y [expr {$a * $x + $b * $y}]]
    }
    return $points
}

test fit-1.1 {in-phase and quadrature parts, with their signs} -body {
    concat [lrange [ripple::fit [fit_points 2e-12 -3e-12]] 0 1] [lrange [ripple::fit [fit_points -3e-12 2e-12]] 0 1]
} -match numbers -result {2e-12 -3e-12 -3e-12 2e-12}

test fit-1.2 {a point off the fit shows in its rms} -body {
    set points [fit_points 2e-12 1e-12 4]
    lset points 0 2 [expr {[lindex $points 0 2] + 1e-12}]
    expr {[lindex [ripple::fit $points] 2] > 0.2e-12}
} -result 1

test fit-2.1 {points of one phase only fail} -body {
    ripple::fit {{1 0 1e-12} {0.5 0 0.5e-12} {-1 0 -1e-12}}
} -returnCodes error -result {ripple: the points do not tell the ripple's two phases apart}

test fit-2.2 {too few points fail} -body {
    ripple::fit {{1 0 1e-12}}
} -returnCodes error -result {ripple: 1 points to fit, under 3}

test swing-1.1 {the widest reach of mean plus and minus amplitude, in either order} -body {
    ps [list [ripple::swing {0 5e-12 -3e-12 2e-12} {2e-12 3e-12 -1e-12 0}] \
        [ripple::swing {2e-12 -3e-12 5e-12 0} {0 -1e-12 3e-12 2e-12}]]
} -match numbers -result {12 12}

test swing-2.1 {unequal lists fail} -body {
    ripple::swing {0 1e-12} {1e-12}
} -returnCodes error -result {ripple: 2 mean offsets against 1 amplitudes}

# RIPPLE RUNS
# The held run keeps the offsets {0 5 -3 2}. In the ripple run each position moves by a x + b y, x = -cos(wt) in
# phase with the ripple and y = sin(wt) a quarter period ahead, with a and b in ps; both may drift alike.
proc swinging {parts drift k place} {
    set angle [expr {2 * acos(-1) * 10e6 * $place}]
    lassign [lindex $parts $k] a b
    return [expr {$a * -cos($angle) + $b * sin($angle) + $drift * $place / 35.4e-9}]
}

proc ripple_stand_in {parts {drift 0}} {
    figures_stand_in {0 5 -3 2} {0 5 -3 2}
    proc combiner::run [list name code vctrl mode] [string map [list @PARTS@ $parts @DRIFT@ $drift] {
        lappend ::supplies $ripple::supply
        lassign [dict get $combiner::runs 4x] step stop
        if {$name eq "ripple"} {
            return [output_run {0 5 -3 2} 1250e-12 $stop {swinging {@PARTS@} @DRIFT@}]
        }
        return [output_run {0 5 -3 2} 1250e-12 $stop {swinging {{0 0} {0 0} {0 0} {0 0}} @DRIFT@}]
    }]
}

test figures-1.1 {amplitudes and leads of each position, and the jitter they add} -setup {
    ripple_stand_in {{2 0} {0 3} {-1 0} {0 0}}
} -body {
    set result [ripple::figures]
    list [lmap name {dj_steady_ps dj_ripple_ps dj_added_ps amplitude_0_ps amplitude_1_ps amplitude_2_ps
            amplitude_3_ps} {format %.3f [dict get $result $name]}] \
        [lmap name {lead_0_deg lead_1_deg lead_2_deg} {format %.1f [dict get $result $name]}] \
        [expr {[dict get $result fit_rms_ps] < 0.01}] $::supplies
} -cleanup {
    figures_restore
} -result {{8.000 12.000 4.000 2.000 3.000 1.000 0.000} {-0.0 90.0 180.0} 1 {{sin(2.5 0.020 1e+07 0 0 -90)} {}}}

test figures-1.2 {a shift behind the ripple reads a negative lead} -setup {
    ripple_stand_in {{0 0} {0 -3} {0 0} {0 0}}
} -body {
    set result [ripple::figures]
    lmap name {dj_added_ps amplitude_1_ps lead_1_deg} {format %.2f [dict get $result $name]}
} -cleanup {
    figures_restore
} -result {3.00 3.00 -90.00}

test figures-1.3 {a drift that both runs share drops out} -setup {
    ripple_stand_in {{2 0} {0 3} {-1 0} {0 0}} 1.5
} -body {
    set result [ripple::figures]
    list [format %.3f [dict get $result dj_added_ps]] [format %.3f [dict get $result amplitude_1_ps]] \
        [expr {[dict get $result fit_rms_ps] < 0.01}]
} -cleanup {
    figures_restore
} -result {4.000 3.000 1}

test figures-1.4 {a last edge that the held run does not reach is left out} -setup {
    ripple_stand_in {{2 0} {0 3} {-1 0} {0 0}}
    rename combiner::run combiner::stand_in_run
    proc combiner::run {name code vctrl mode} {
        set run [combiner::stand_in_run $name $code $vctrl $mode]
        if {$name eq "held"} {
            dict set run stop [expr {[dict get $run stop] - 0.2e-9}]
        }
        return $run
    }
} -body {
    set result [ripple::figures]
    list [dict get $result edges] [format %.3f [dict get $result dj_added_ps]]
} -cleanup {
    rename combiner::run {}
    rename combiner::stand_in_run combiner::run
    figures_restore
} -result {95 4.000}

test figures-2.1 {a ripple run that misses an edge fails} -setup {
    ripple_stand_in {{0 0} {0 0} {0 0} {0 0}}
    rename combiner::run combiner::stand_in_run
    proc combiner::run {name code vctrl mode} {
        set run [combiner::stand_in_run $name $code $vctrl $mode]
        if {$name eq "held"} {
            dict set run stop 20e-9
        }
        return $run
    }
} -body {
    ripple::figures
} -cleanup {
    rename combiner::run {}
    rename combiner::stand_in_run combiner::run
    figures_restore
} -returnCodes error -match glob -result {ripple: the held run has no edge at place * of the ripple run}

test figures-2.2 {a ripple run without output edges fails} -setup {
    ripple_stand_in {{0 0} {0 0} {0 0} {0 0}}
    rename combiner::run combiner::stand_in_run
    proc combiner::run {name code vctrl mode} {
        set run [combiner::stand_in_run $name $code $vctrl $mode]
        if {$name eq "ripple"} {
            dict set run data v(outp) [lrepeat [llength [dict get $run data time]] 2.0]
        }
        return $run
    }
} -body {
    ripple::figures
} -cleanup {
    rename combiner::run {}
    rename combiner::stand_in_run combiner::run
    figures_restore
} -returnCodes error -result {ripple: no output edge in the ripple run after 5.40 ns}

cleanupTests
