#!/usr/bin/env tclsh

namespace eval ripple {
    variable benches [file dirname [file normalize [info script]]]

    # 20 mV of ripple at 10 MHz taken as its amplitude, so crest and trough lie 40 mV apart
    variable amplitude 0.020
    variable frequency 10e6
    variable period 1.25e-9
    variable multiple 4

    # Both long runs start from the lock point, and the line settles from the deck's balanced start for about
    # 4.4 ns after the reference starts, so their edges are read from settle on. The ripple's trough lies at
    # the start, where its slope is nil and the operating point holds, and its steepest rise at 25 ns.
    variable settle 5.4e-9
    variable span 30e-9

    # value of the vcc source of the deck being written; empty keeps the corner's
    variable supply ""

    # the pump's loop capacitor (xcloop)
    variable loop_cap "cap_cmim w=30.5u l=30.5u"

    # The fixed-vcc runs are read over the last two reference periods, where their edges repeat within 0.1 ps.
    variable read_periods 2

    # An output edge this far from its place on the 3.2 GHz grid means that the runs do not line up.
    variable grid_limit 40e-12

    # CPU seconds of the bench's ngspice runs, by part
    variable cpu {}
}
source [file join $ripple::benches combiner.tcl]
set combiner::title "ripple bench"

# STEP
# The 4x decks keep the combiner bench's 10 ps step. At tt dj_added_ps read 2.009, 2.060 and 2.047 ps at 10, 5
# and 2.5 ps (doc/notes/ripple-bench.md). TITDLL_RIPPLE_STEP_PS sets another step for such a check.
namespace eval ripple {
    variable step [lindex [dict get $combiner::runs 4x] 0]
}
if {[info exists ::env(TITDLL_RIPPLE_STEP_PS)] && $::env(TITDLL_RIPPLE_STEP_PS) ne ""} {
    set ripple::step [expr {$::env(TITDLL_RIPPLE_STEP_PS) * 1e-12}]
    dict set combiner::runs 4x [lreplace [dict get $combiner::runs 4x] 0 0 $ripple::step]
}

# DECK
# Every deck but the search's is the combiner bench's 4x deck with vctrl on the loop capacitor, preset to its
# value, and the vcc source set by the run. The converters, detector and pump are left out, so the loop does
# not track the ripple. Near its bandwidth it would take only part of the line's share of each shift and none
# of the rest, and ten cycles of the whole transistor deck take about 250 CPU s at tt. The reference keeps its
# common mode against ground, since it comes from off the rail.
rename combiner::deck_body combiner::steady_body

proc combiner::deck_body {kind code vctrl mode step stop saves} {
    if {$kind eq "search"} {
        return [steady_body $kind $code $vctrl $mode $step $stop $saves]
    }
    set text [steady_body $kind $code $vctrl $mode $step $stop "$saves v(vctrl)"]
    if {![regsub -line {^vctl vctrl 0 (\S+)$} $text "xcloop vctrl 0 $ripple::loop_cap\n.ic v(vctrl)=\\1" text]} {
        error "ripple: the deck has no vctrl source to replace"
    }
    if {$ripple::supply ne ""} {
        if {![regsub -line {^vvcc vcc 0 \S+$} $text "vvcc vcc 0 $ripple::supply" text]} {
            error "ripple: the deck has no vcc source to move"
        }
    }
    return $text
}

# MEASUREMENT
# Phase of the edges on a grid of the given spacing, as the angle of their mean on a circle, in [0, spacing).
proc ripple::phase {edges spacing} {
    if {![llength $edges]} {
        error "ripple: no edge to take a phase from"
    }
    measure::check_numbers $edges phase
    set sine 0.0
    set cosine 0.0
    foreach t $edges {
        set angle [expr {2 * acos(-1) * $t / $spacing}]
        set sine [expr {$sine + sin($angle)}]
        set cosine [expr {$cosine + cos($angle)}]
    }
    if {hypot($sine, $cosine) < 1e-6 * [llength $edges]} {
        error "ripple: the edges have no common phase on a grid of [format %.4g [expr {$spacing * 1e12}]] ps"
    }
    set phase [expr {atan2($sine, $cosine) / (2 * acos(-1)) * $spacing}]
    return [expr {$phase < 0 ? $phase + $spacing : $phase}]
}

# Mean offset of the edges from origin + j spacing at each of the multiple positions (j modulo multiple) of a
# reference period. Every position must hold an edge, and none may lie farther than grid_limit from its place.
proc ripple::pattern {edges origin spacing multiple} {
    variable grid_limit
    measure::check_numbers $edges pattern
    set sums [lrepeat $multiple 0.0]
    set counts [lrepeat $multiple 0]
    set spreads {}
    foreach t $edges {
        set j [expr {round(($t - $origin) / $spacing)}]
        set offset [expr {$t - $origin - $j * $spacing}]
        if {abs($offset) > $grid_limit} {
            error "ripple: an edge at [format %.1f [expr {$t * 1e12}]] ps lies [format %.1f [expr {$offset * 1e12}]]\
                   ps from its place on the grid"
        }
        set k [expr {$j % $multiple}]
        lset sums $k [expr {[lindex $sums $k] + $offset}]
        lset counts $k [expr {[lindex $counts $k] + 1}]
        dict lappend spreads $k $offset
    }
    set means {}
    set settle 0.0
    for {set k 0} {$k < $multiple} {incr k} {
        if {[lindex $counts $k] == 0} {
            error "ripple: no edge at position $k of $multiple in the window"
        }
        lappend means [expr {[lindex $sums $k] / [lindex $counts $k]}]
        set values [dict get $spreads $k]
        set settle [expr {max($settle, [tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values])}]
    }
    return [list $means $settle]
}

# Peak-to-peak of the mean offsets of every pattern given, taken together.
proc ripple::spread {patterns} {
    set values [concat {*}$patterns]
    if {![llength $values]} {
        error "ripple: no pattern to spread"
    }
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

# Offsets of the rising output edges of a run from a time on, by their place j on the grid.
proc ripple::places {run from origin spacing} {
    variable grid_limit
    set places [dict create]
    foreach t [measure::between [combiner::edges [dict get $run data] out rise] $from [dict get $run stop]] {
        set j [expr {round(($t - $origin) / $spacing)}]
        set offset [expr {$t - $origin - $j * $spacing}]
        if {abs($offset) > $grid_limit} {
            error "ripple: an edge at [format %.1f [expr {$t * 1e12}]] ps lies [format %.1f [expr {$offset * 1e12}]]\
                   ps from its place on the grid"
        }
        dict set places $j $offset
    }
    return $places
}

# Least squares of shift = a x + b y over points {x y shift}, as {a b rms}. x is the ripple in phase with vcc and
# y a quarter period ahead, both of unit amplitude.
proc ripple::fit {points} {
    if {[llength $points] < 3} {
        error "ripple: [llength $points] points to fit, under 3"
    }
    set sxx 0.0
    set sxy 0.0
    set syy 0.0
    set sxs 0.0
    set sys 0.0
    foreach point $points {
        lassign $point x y shift
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
        set syy [expr {$syy + $y * $y}]
        set sxs [expr {$sxs + $x * $shift}]
        set sys [expr {$sys + $y * $shift}]
    }
    set determinant [expr {$sxx * $syy - $sxy * $sxy}]
    if {$determinant <= 1e-6 * $sxx * $syy} {
        error "ripple: the points do not tell the ripple's two phases apart"
    }
    set a [expr {($sxs * $syy - $sys * $sxy) / $determinant}]
    set b [expr {($sys * $sxx - $sxs * $sxy) / $determinant}]
    set squares 0.0
    foreach point $points {
        lassign $point x y shift
        set squares [expr {$squares + ($shift - $a * $x - $b * $y) ** 2}]
    }
    return [list $a $b [expr {sqrt($squares / [llength $points])}]]
}

# Peak-to-peak over a whole ripple period of edges at mean offsets c_k that swing by amplitudes m_k.
proc ripple::swing {means amplitudes} {
    if {![llength $means] || [llength $means] != [llength $amplitudes]} {
        error "ripple: [llength $means] mean offsets against [llength $amplitudes] amplitudes"
    }
    set high [tcl::mathfunc::max {*}[lmap c $means m $amplitudes {expr {$c + abs($m)}}]]
    set low [tcl::mathfunc::min {*}[lmap c $means m $amplitudes {expr {$c - abs($m)}}]]
    return [expr {$high - $low}]
}

# FIGURES
# Output rising edges of the last reference periods of a run
proc ripple::output_edges {run} {
    variable period
    variable read_periods
    dict with run {
        set edges [measure::between [combiner::edges $data out rise] [expr {$stop - $read_periods * $period}] $stop]
    }
    if {[llength $edges] < 2 * $ripple::multiple} {
        error "ripple: [llength $edges] rising output edges in the window, under two reference periods"
    }
    return $edges
}

# Lock point as the combiner bench finds it, with vctrl on the loop capacitor in its 4x runs
proc ripple::lock {} {
    variable supply
    file mkdir [spice::env SIGNOFF_DIR]
    set supply ""
    lassign [spice::timed ripple::cpu lock {combiner::lock}] code vctrl delay slope
    lassign [spice::timed ripple::cpu lock {combiner::lock_run $code $vctrl $slope}] run vctrl slope
    return [list $code $vctrl $run]
}

# Two runs from the lock point over span: one with the ripple on vcc from its trough, one with vcc held. Each
# edge of the first is taken against the edge of the same place in the second, so that the line's slow
# settling drops out, and the shifts of each position of the reference period are fitted to the ripple's two
# phases. The fit gives each position its amplitude over a whole ripple period.
proc ripple::figures {} {
    variable amplitude
    variable frequency
    variable period
    variable multiple
    variable supply
    variable settle
    variable span
    variable step
    set vcc [spice::env SIGNOFF_VCC]
    lassign [lock] code vctrl nominal

    set stop [expr {$settle + $span}]
    set saved $combiner::runs
    dict set combiner::runs 4x [list $step $stop $settle]
    set supply "sin($vcc $amplitude [format %.6g $frequency] 0 0 -90)"
    set rippled [spice::timed ripple::cpu ripple {combiner::run ripple $code $vctrl 4x}]
    set supply ""
    set held [spice::timed ripple::cpu ripple {combiner::run held $code $vctrl 4x}]
    set combiner::runs $saved

    set spacing [expr {$period / $multiple}]
    set origin [phase [output_edges $nominal] $spacing]
    set steady [places $held $settle $origin $spacing]
    set points [dict create]
    set sums [dict create]
    set moved [places $rippled $settle $origin $spacing]
    if {![dict size $moved]} {
        error "ripple: no output edge in the ripple run after [format %.2f [expr {1e9 * $settle}]] ns"
    }
    set ends [list [tcl::mathfunc::min {*}[dict keys $moved]] [tcl::mathfunc::max {*}[dict keys $moved]]]
    dict for {j offset} $moved {

        # The ripple moves an edge by a few ps, so the first or last may fall on the other side of a window end.
        if {![dict exists $steady $j]} {
            if {$j in $ends} continue
            error "ripple: the held run has no edge at place $j of the ripple run"
        }
        set angle [expr {2 * acos(-1) * $frequency * ($origin + $j * $spacing)}]
        set k [expr {$j % $multiple}]
        set shift [expr {$offset - [dict get $steady $j]}]
        dict lappend points $k [list [expr {-cos($angle)}] [expr {sin($angle)}] $shift]
        dict lappend sums $k [dict get $steady $j]
    }
    set result [dict create lock_code $code lock_vctrl $vctrl edges [tcl::mathop::+ {*}[lmap k [dict keys $points] {
        llength [dict get $points $k]
    }]]]
    set means {}
    set amplitudes {}
    set worst 0.0
    for {set k 0} {$k < $multiple} {incr k} {
        if {![dict exists $points $k]} {
            error "ripple: no edge at position $k of $multiple in the ripple run"
        }
        lassign [fit [dict get $points $k]] a b rms
        set values [dict get $sums $k]
        lappend means [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
        lappend amplitudes [expr {hypot($a, $b)}]
        set worst [expr {max($worst, $rms)}]
        dict set result amplitude_${k}_ps [expr {1e12 * hypot($a, $b)}]
        dict set result lead_${k}_deg [expr {atan2($b, $a) * 180 / acos(-1)}]
    }

    # vctrl floats on the loop capacitor, so what the ripple couples into it shows as a wider swing
    foreach name {ripple held} run [list $rippled $held] {
        set data [dict get $run data]
        set kept [lmap t [measure::column $data time] v [measure::column $data v(vctrl)] {
            expr {$t >= $settle ? $v : [continue]}
        }]
        set swing [expr {[tcl::mathfunc::max {*}$kept] - [tcl::mathfunc::min {*}$kept]}]
        dict set result vctrl_${name}_pp_mv [expr {1e3 * $swing}]
    }
    set steady_pp [spread [list $means]]
    set rippled_pp [swing $means $amplitudes]
    return [dict merge $result [dict create dj_steady_ps [expr {1e12 * $steady_pp}] \
        dj_ripple_ps [expr {1e12 * $rippled_pp}] dj_added_ps [expr {1e12 * ($rippled_pp - $steady_pp)}] \
        fit_rms_ps [expr {1e12 * $worst}]]]
}

# FIXED-VCC RUNS
# A check outside CI: three runs at vcc and at the ripple's crest and trough, each from its own operating
# point, read as if the line saw a quasi-static supply.
proc ripple::static_figures {} {
    variable amplitude
    variable period
    variable multiple
    variable supply
    set vcc [spice::env SIGNOFF_VCC]
    lassign [lock] code vctrl nominal

    set runs [dict create nominal $nominal]
    foreach name {crest trough} sign {1 -1} {
        set supply [format %.6g [expr {$vcc + $sign * $amplitude}]]
        dict set runs $name [spice::timed ripple::cpu static {combiner::run $name $code $vctrl 4x}]
    }
    set supply ""

    set spacing [expr {$period / $multiple}]
    set origin [phase [output_edges $nominal] $spacing]
    set patterns [dict create]
    set settle 0.0
    dict for {name run} $runs {
        lassign [pattern [output_edges $run] $origin $spacing $multiple] means spread
        dict set patterns $name $means
        set settle [expr {max($settle, $spread)}]
    }
    set steady [spread [list [dict get $patterns nominal]]]
    set rippled [spread [dict values $patterns]]
    set result [dict create lock_code $code lock_vctrl $vctrl static_dj_steady_ps [expr {1e12 * $steady}] \
        static_dj_ripple_ps [expr {1e12 * $rippled}] static_dj_added_ps [expr {1e12 * ($rippled - $steady)}] \
        static_settle_ps [expr {1e12 * $settle}]]
    foreach name {nominal crest trough} {
        dict set result static_delay_${name}_ps [expr {1e12 * [dict get $runs $name delay]}]
    }
    for {set k 0} {$k < $multiple} {incr k} {
        set shift [expr {[lindex [dict get $patterns crest] $k] - [lindex [dict get $patterns trough] $k]}]
        dict set result static_shift_${k}_ps [expr {1e12 * $shift}]
    }
    return $result
}

proc ripple::main {argv} {
    variable cpu
    if {$argv ni {{} static}} {
        error "ripple: takes no argument but static"
    }
    if {$argv eq "static"} {
        set result [static_figures]
        puts "note: the static_ figures come from 4x runs at fixed vcc, a check outside CI"
    } else {
        set result [figures]
        puts "note: dj_added_ps comes from two 4x runs of the extracted line_combiner with outbuf, div8 and the\
              bias blocks on transistors from the lock point, with vctrl held on the loop capacitor, one with\
              [format %.0f [expr {1e3 * $ripple::amplitude}]] mV of 10 MHz on vcc from its trough through its\
              steepest rise and one without, whose edge shifts are fitted to the ripple's two phases"
    }
    dict for {name value} $result {
        puts "$name = [format %.6g $value]"
    }
    puts "search_runs = [dict get $combiner::run_counts search]"
    puts "final_runs = [dict get $combiner::run_counts final]"
    puts "op_retries = $spice::retries"
    puts "step_retries = $combiner::step_retries"
    dict for {part seconds} $cpu {
        puts "cpu_${part}_s = [format %.0f $seconds]"
    }
}

if {[info script] eq $::argv0} {
    if {[catch {ripple::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
