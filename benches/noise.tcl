#!/usr/bin/env tclsh

namespace eval noise {
    variable benches [file dirname [file normalize [info script]]]

    # reference, output clock and the band of the row
    variable frequency 800e6
    variable period 1.25e-9
    variable carrier 3.2e9
    variable band_low 10e3
    variable band_high 100e6
    variable points_per_decade 20

    # Kicks: count over one window, the index repeated at twice the charge (near the peak of every
    # sensitivity, where a kick is least linear), charges and shape. The stage is kicked on t7, whose rising
    # crossing starts no rising output edge, so its kicks leave the output edges clean. The kicks crowd towards
    # the crossing, tau growing as the square of the index, because the sensitivity falls within some tens of
    # ps before it.
    variable kicks 20
    variable doubled 2
    variable charge {stage 0.2e-15 combiner 1e-15 output 0.5e-15}
    variable tau_min 2e-12
    variable kick_edge 1e-12
    variable kick_flat 2e-12
    variable kicked_tap 7
    variable warm_periods 2
    variable pre_periods 24
    variable isf_step 10e-12

    # Time points every 2.5 ps within 15 ps of the buffer edge that is read, because a step of 10 ps across
    # that edge at ff placed its crossings 0.1 to 0.2 ps apart from one period to the next.
    variable mark_step 2.5e-12
    variable mark_span 15e-12
    variable linearity_limit_pct 20.0

    # .noise grid, which bounds the aliases of the edge noise at 10 GHz
    variable noise_grid "dec 10 1e4 1e10"

    # Bias points: reference input of the stage chain, and t0 input of the combiner at its ends and where the
    # combiner's output crosses the labels, found by a sweep, since it switches within a few mV of t0 (V,
    # differential).
    variable stage_points {-0.05 -0.02 -0.008 0 0.008 0.02 0.05}
    variable output_ends {-0.1 0.1}
    variable output_labels {-0.2 -0.1 0 0.1 0.2}
    variable output_sweep {-0.004 0.004 0.0001}

    # tap drive of the combiner and converter, as in the pfd bench, and the drawn tap wiring of one node
    variable swing 0.25
    variable tap_r 1.67e3
    variable tap_c 136e-15
    variable tap_ground 59e-15
    variable tap_across 21e-15
    variable ibp_volts 0.7
    variable hold_r 10e3

    # Weights of stages 1 to 8 in the mean of the four rising output edges of a period (taps t0, t2, t4, t6),
    # and the share of a line delay change that this mean sees.
    variable stage_weights {0.75 0.75 0.5 0.5 0.25 0.25 0 0}
    variable loop_weight 0.375

    # The pump's noise with UP and DN both on is taken as flowing all period, a bound on the reset pulses.
    variable pump_duty 1.0

    # The combiner's kicked node takes the noise of its output level alone, because at DC balance the noise of
    # the earlier levels reaches it through the whole chain's gain, which an edge of some tens of ps never sees.
    # The tap input pair is referred to its input and the tap's slope, as the converter is. The mux and the two
    # inner AND levels are not kicked, and each is taken to add as much as the output level.
    variable inner_levels 3

    # devices whose noise each figure takes, by their ngspice names
    variable patterns {
        stage {^[a-z]+\.xs1\.}
        bias {^[a-z]+\.(xbias|xdac|xref)\.}
        combiner {^[a-z]+\.xcomb\.(xorout|xshiftq01|xshiftq23)\.}
        combiner_input {^[a-z]+\.xcomb\.xin0\.}
        output {^[a-z]+\.xob\.}
        c2c {^[a-z]+\.xc\.}
        pump {^[a-z]+\.xpump\.}
    }

    variable cpu {}
}
source [file join $noise::benches fit.tcl]
namespace eval noise {
    namespace import ::spice::env
}

proc noise::write {path text} {
    set file [open $path w]
    puts $file $text
    close $file
}

# LOOP GAIN
# The procedures of the fit bench: window levels, the lock band's ramp at 800 MHz, the pump bias that the line
# sinks there, and the pump's current and vctrl capacitance at that bias. The band is the one that the logic's
# search and drift tracking lock in.
proc noise::loop_gain {dir} {
    variable frequency
    set levels [dict remove [fit::bias_run $dir {} {}] sweeps points]
    set fit::levels $levels
    set line::levels [dict merge $levels {supply_ma 0}]
    fit::set_cover $levels
    fit::clear_line
    set point [fit::lock_band $dir $frequency]

    set code [dict get $point code]
    set vctrl [dict get $point vctrl]
    set bias [fit::bias_run $dir {} [list $code $vctrl]]
    lassign [lindex [dict get $bias points] 0] ibias pole
    set pump [fit::pump_run $dir [dict get $levels vmid] [list $ibias $vctrl]]
    lassign [lindex [dict get $pump currents] 0] up dn
    set current [expr {0.5 * ($up + $dn)}]
    set capacitance [dict get $pump capacitance]
    set gain [dict get $point gain]
    if {$gain <= 0} {
        error "noise: the line gain at the lock point reads $gain s/V"
    }
    return [dict create code $code vctrl $vctrl gain $gain ibias $ibias current $current \
        capacitance $capacitance vmid [dict get $levels vmid] \
        bandwidth [fit::bandwidth $gain $current $frequency $capacitance]]
}

# KICKS
# A trapezoid of current a kick, pushed into the p node and drawn from the n node, as one PWL a source.
proc noise::kick_source {name plus minus kicks} {
    variable kick_edge
    variable kick_flat
    set points [list 0 0]
    foreach kick [lsort -real -index 0 $kicks] {
        lassign $kick centre charge
        set current [expr {$charge / ($kick_flat + $kick_edge)}]
        set start [expr {$centre - 0.5 * $kick_flat - $kick_edge}]
        foreach time [list $start [expr {$start + $kick_edge}] [expr {$start + $kick_edge + $kick_flat}] \
                          [expr {$start + 2 * $kick_edge + $kick_flat}]] level [list 0 $current $current 0] {
            lappend points [format %.6e $time] [format %.6e $level]
        }
    }
    return "i$name $minus $plus pwl($points)"
}

# Groups of four periods after the warm-up: the stage kick before t7's crossing in the first, the combiner
# kick before one output edge in the second and the buffer kick before the edge two later in the third. The
# stage kick's memory is read over the second to fourth. The last group repeats one index at twice the charge.
# Targets are the crossings of the run without kicks, moved by whole periods.
proc noise::kick_times {window} {
    variable kicks
    variable tau_min
    set times {}
    for {set i 0} {$i < $kicks} {incr i} {
        set x [expr {($i + 0.5) / $kicks}]
        lappend times [list [expr {$tau_min + ($window - $tau_min) * $x * $x}] \
            [expr {($window - $tau_min) * 2 * $x / $kicks}]]
    }
    return $times
}

proc noise::kick_plan {anchors} {
    variable kicks
    variable doubled
    variable charge
    variable period
    variable warm_periods
    set groups {}
    for {set i 0} {$i < $kicks} {incr i} {
        lappend groups [list $i 1]
    }
    lappend groups [list $doubled 2]
    set plan {}
    set g 0
    foreach group $groups {
        lassign $group index size
        set base [expr {$warm_periods + 4 * $g}]
        foreach kind {stage combiner output} window [list $period [expr {$period / 4}] [expr {$period / 4}]] \
                offset {0 1 2} {
            set target [expr {[dict get $anchors $kind] + ($base + $offset) * $period}]
            lassign [lindex [kick_times $window] $index] tau step
            lappend plan [dict create kind $kind group $g index $index size $size target $target \
                time [expr {$target - $tau}] charge [expr {$size * [dict get $charge $kind]}] step $step]
        }
        incr g
    }
    return $plan
}

proc noise::periods_needed {} {
    variable kicks
    variable warm_periods
    return [expr {$warm_periods + 4 * ($kicks + 1) + 1}]
}

# ISF DECK
# The whole extracted block with its taps' converter loads and the output buffer into 150 fF, the lock band
# and vctrl held, the reference through 50 ohm, and the kicks.
proc noise::isf_deck {dir name code vctrl plan stop {start ""} {anchors ""}} {
    variable period
    variable isf_step
    variable kicked_tap
    set saved [list $line::view_path $line::view_whole $line::fixed_period]
    set line::view_path [env SIGNOFF_NETLIST]
    set line::view_whole 1
    set line::fixed_period $period
    set failed [catch {line::head "noise bench: impulse sensitivity, band $code" $code "dc $vctrl"} text options]
    lassign $saved line::view_path line::view_whole line::fixed_period
    if {$failed} {
        return -options $options $text
    }
    set nodes [dict create stage [list t${kicked_tap}p t${kicked_tap}n] combiner {combp combn} output {outp outn}]
    dict for {kind pair} $nodes {
        set kicks [lmap kick $plan {
            if {[dict get $kick kind] ne $kind} continue
            list [dict get $kick time] [dict get $kick charge]
        }]
        if {[llength $kicks]} {
            append text [kick_source kick_$kind {*}$pair $kicks] \n
        }
    }
    if {$anchors ne ""} {
        append text [marks $anchors $stop] \n
    }
    set deck [file join $dir $name.sp]
    set taps [lsort -unique [list 0 6 $kicked_tap 8]]
    set probes [join [concat [lmap tap $taps {string cat "v(t${tap}p) v(t${tap}n)"}] {v(combp) v(combn) v(outp) v(outn)}]]
    if {$start eq ""} {
        set run "tran $isf_step $stop 0 $isf_step\nwrnodev [file join $dir $name.ic]"
    } else {
        append text ".include $start\n"
        set run "tran $isf_step $stop 0 $isf_step"
    }
    write $deck "$text.control
set num_threads=1
option klu
option rshunt=1e12
$run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata [file join $dir $name.dat] $probes
.endc
.end"
    return $deck
}

# A source that only places time points, at 0 V on a node of its own, around the buffer edge of every period.
proc noise::marks {anchors stop} {
    variable period
    variable mark_step
    variable mark_span
    set times {}
    for {set n 0} {$n * $period < $stop} {incr n} {
        foreach kind {output} {
            set centre [expr {[dict get $anchors $kind] + $n * $period}]
            for {set t [expr {$centre - $mark_span}]} {$t <= $centre + $mark_span} {set t [expr {$t + $mark_step}]} {
                if {$t > 0 && $t < $stop} {
                    lappend times $t
                }
            }
        }
    }
    set lines {}
    set line "vmark mark 0 pwl(0 0"
    foreach t [lsort -real -unique $times] {
        append line [format " %.6e 0" $t]
        if {[string length $line] > 100} {
            lappend lines $line
            set line "+"
        }
    }
    lappend lines "$line)"
    return [join $lines \n]
}

# Positions within the period of the targets, from a run without kicks: t7's rising crossing, the first
# rising combiner crossing after a rising t0 crossing, and the third rising output crossing after it.
proc noise::anchors {data} {
    variable period
    variable kicked_tap
    set times [measure::column $data time]
    set t0 [lindex [measure::tap_crossings $data 0 rise] 0]
    set tap [lindex [measure::tap_crossings $data $kicked_tap rise] 0]
    set combiner [measure::diff_crossings $times [measure::column $data v(combp)] [measure::column $data v(combn)] rise]
    set output [measure::diff_crossings $times [measure::column $data v(outp)] [measure::column $data v(outn)] rise]
    if {[llength $t0] < 3 || [llength $tap] < 2} {
        error "noise: the run without kicks has [llength $t0] rising t0 and [llength $tap] rising t$kicked_tap crossings"
    }
    set start [lindex $t0 end-2]
    set after [lmap t $combiner {expr {$t > $start ? $t : [continue]}}]
    set later [lmap t $output {expr {$t > $start ? $t : [continue]}}]
    if {[llength $after] < 1 || [llength $later] < 3} {
        error "noise: the run without kicks has too few output edges after its last reference edges"
    }
    set phase {t {
        set p [expr {fmod($t, $::noise::period)}]
        expr {$p < 0 ? $p + $::noise::period : $p}
    }}
    return [dict create stage [apply $phase [lindex $tap end]] combiner [apply $phase [lindex $after 0]] \
        output [apply $phase [lindex $later 2]]]
}

# READING THE KICKS
# The crossing of a list nearest a time, which must lie within a quarter of the spacing.
proc noise::nearest {edges time spacing} {
    set best ""
    foreach t $edges {
        if {$best eq "" || abs($t - $time) < abs($best - $time)} {
            set best $t
        }
    }
    if {$best eq "" || abs($best - $time) > 0.25 * $spacing} {
        error "noise: no crossing within [format %.0f [expr {0.25e12 * $spacing}]] ps of\
            [format %.1f [expr {$time * 1e12}]] ps"
    }
    return $best
}

proc noise::settled_state {dir} {
    set path [file join $dir isf_plain.ic]
    if {![file exists $path]} {
        error "noise: the run without kicks wrote no end state"
    }
    set file [open $path]
    set text [read $file]
    close $file
    if {[regexp -nocase {nan|inf} $text] || ![regexp -line {^\.ic } $text]} {
        error "noise: the end state of the run without kicks is unusable"
    }
    return $path
}

# Shifts of a kicked crossing. The stage's crossing and the two after it are read against the line from the
# crossing before the kick to the third after it, since the line carries part of a shift into the next
# periods. A combiner crossing is read against the same edge a period before and after. A buffer crossing is
# read against the same edge two periods before and one after, because the combiner kick of the period before
# it still moves the later edges of that period by some tenths of a ps.
proc noise::shift {edges target kind} {
    variable period
    set before [nearest $edges [expr {$target - $period}] $period]
    if {$kind eq "stage"} {
        set after [nearest $edges [expr {$target + 3 * $period}] $period]
        return [lmap k {0 1 2} {
            expr {[nearest $edges [expr {$target + $k * $period}] $period] - $before - ($after - $before) * ($k + 1) / 4.0}
        }]
    }
    if {$kind eq "output"} {
        set before [nearest $edges [expr {$target - 2 * $period}] $period]
    }
    set after [nearest $edges [expr {$target + $period}] $period]
    set share [expr {$kind eq "output" ? 2.0 / 3.0 : 0.5}]
    return [list [expr {[nearest $edges $target $period] - $before - ($after - $before) * $share}] 0.0 0.0]
}

# Rising zero crossings, each refined by a cubic through the two samples either side of it, because a linear
# interpolation at a 10 ps step scatters by tenths of a ps from edge to edge.
proc noise::rising {times values} {
    set edges {}
    set last [expr {[llength $times] - 1}]
    for {set k 0} {$k < $last} {incr k} {
        set v0 [lindex $values $k]
        set v1 [lindex $values [expr {$k + 1}]]
        if {!($v0 < 0 && $v1 >= 0)} continue
        set t0 [lindex $times $k]
        set t1 [lindex $times [expr {$k + 1}]]
        set t [expr {$t0 - $v0 * ($t1 - $t0) / ($v1 - $v0)}]
        if {$k >= 1 && $k + 2 <= $last} {
            set ts [lrange $times [expr {$k - 1}] [expr {$k + 2}]]
            set vs [lrange $values [expr {$k - 1}] [expr {$k + 2}]]
            set refined [cubic_root $ts $vs $t $t0 $t1]
            if {$refined ne ""} {
                set t $refined
            }
        }
        lappend edges $t
    }
    return $edges
}

# Root of the Lagrange cubic through four samples, by Newton's method from a start, inside [low, high].
proc noise::cubic_root {ts vs start low high} {
    set t $start
    for {set iteration 0} {$iteration < 30} {incr iteration} {
        set value 0.0
        set slope 0.0
        for {set i 0} {$i < 4} {incr i} {
            set ti [lindex $ts $i]
            set basis 1.0
            set derivative 0.0
            for {set j 0} {$j < 4} {incr j} {
                if {$j == $i} continue
                set tj [lindex $ts $j]
                set term 1.0
                for {set m 0} {$m < 4} {incr m} {
                    if {$m == $i || $m == $j} continue
                    set term [expr {$term * ($t - [lindex $ts $m]) / ($ti - [lindex $ts $m])}]
                }
                set derivative [expr {$derivative + $term / ($ti - $tj)}]
                set basis [expr {$basis * ($t - $tj) / ($ti - $tj)}]
            }
            set value [expr {$value + [lindex $vs $i] * $basis}]
            set slope [expr {$slope + [lindex $vs $i] * $derivative}]
        }
        if {$slope <= 0} {
            return ""
        }
        set step [expr {$value / $slope}]
        set t [expr {$t - $step}]
        if {$t < $low || $t > $high} {
            return ""
        }
        if {abs($step) < 1e-18} {
            return $t
        }
    }
    return $t
}

# Value of a sampled waveform at a time, linear between samples.
proc noise::sample {times values time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$high < 1 || $time < [lindex $times 0] || $time > [lindex $times end]} {
        error "noise: [format %.4g $time] s lies outside the run"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    return [expr {$t1 == $t0 ? $v0 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Per kick: kind, index, size, tau (s before its crossing), its step in tau, the shifts of the crossing and the
# two after it (s/C), and the bias label: the stage's input (t6) or the kicked node's own differential voltage
# at the kick.
proc noise::read_kicks {data plan} {
    variable kicked_tap
    variable period
    set times [measure::column $data time]
    set input [expr {$kicked_tap - 1}]
    set waves [dict create \
        stage [list t${kicked_tap}p t${kicked_tap}n t${input}p t${input}n] \
        combiner {combp combn combp combn} \
        output {outp outn outp outn}]
    set edges [dict create]
    set labels [dict create]
    dict for {kind names} $waves {
        lassign $names p n lp ln
        measure::check_numbers [measure::column $data v($p)] v($p)
        dict set edges $kind [rising $times [lmap a [measure::column $data v($p)] b [measure::column $data v($n)] {
            expr {$a - $b}
        }]]
        dict set labels $kind [lmap a [measure::column $data v($lp)] b [measure::column $data v($ln)] {expr {$a - $b}}]
    }
    set rows {}
    foreach kick $plan {
        set kind [dict get $kick kind]
        set charge [dict get $kick charge]
        set shifts [lmap value [shift [dict get $edges $kind] [dict get $kick target] $kind] {expr {$value / $charge}}]
        set crossing [nearest [dict get $edges $kind] [dict get $kick target] $period]
        lappend rows [dict create kind $kind index [dict get $kick index] size [dict get $kick size] \
            tau [expr {$crossing - [dict get $kick time]}] step [dict get $kick step] h [lindex $shifts 0] \
            h1 [lindex $shifts 1] h2 [lindex $shifts 2] \
            label [sample $times [dict get $labels $kind] [dict get $kick time]]]
    }
    return $rows
}

# Share of the stage kicks' summed shift that falls on the two crossings after the kicked one.
proc noise::memory_share {rows} {
    set kicked 0.0
    set later 0.0
    foreach row $rows {
        if {[dict get $row kind] eq "stage" && [dict get $row size] == 1} {
            set kicked [expr {$kicked + abs([dict get $row h])}]
            set later [expr {$later + abs([dict get $row h1] + [dict get $row h2])}]
        }
    }
    if {$kicked <= 0} {
        error "noise: the stage kicks moved nothing"
    }
    return [expr {$later / $kicked}]
}

# Largest departure, in percent, of a doubled kick's sensitivity from that of the single kicks at its own tau,
# interpolated between the nearest two, because the crossing it was aimed at may have moved by some ps.
proc noise::nonlinearity {rows kind} {
    set single {}
    foreach row $rows {
        if {[dict get $row kind] eq $kind && [dict get $row size] == 1} {
            lappend single [list [dict get $row tau] [dict get $row h]]
        }
    }
    set single [lsort -real -index 0 $single]
    set worst 0.0
    set found 0
    foreach row $rows {
        if {[dict get $row kind] ne $kind || [dict get $row size] == 1} continue
        set tau [dict get $row tau]
        set h1 ""
        foreach p0 [lrange $single 0 end-1] p1 [lrange $single 1 end] {
            lassign $p0 t0 v0
            lassign $p1 t1 v1
            if {$tau >= $t0 && $tau <= $t1} {
                set h1 [expr {$t1 == $t0 ? $v0 : $v0 + ($v1 - $v0) * ($tau - $t0) / ($t1 - $t0)}]
                break
            }
        }
        if {$h1 eq ""} {
            error "noise: the doubled $kind kick at [format %.2f [expr {$tau * 1e12}]] ps lies outside the single kicks"
        }
        if {$h1 == 0} {
            error "noise: the single $kind kicks moved nothing at [format %.2f [expr {$tau * 1e12}]] ps"
        }
        set worst [expr {max($worst, 100.0 * abs([dict get $row h] / $h1 - 1.0))}]
        incr found
    }
    if {!$found} {
        error "noise: no doubled $kind kick"
    }
    return $worst
}

# Single-size kicks of one kind, as {tau h label step} sorted by tau. At the frequencies of the row an edge
# sees the sum of a kick's shifts over the kicked crossing and the two after it.
proc noise::sensitivity {rows kind} {
    set list {}
    foreach row $rows {
        if {[dict get $row kind] eq $kind && [dict get $row size] == 1} {
            set sum [expr {[dict get $row h] + [dict get $row h1] + [dict get $row h2]}]
            lappend list [list [dict get $row tau] $sum [dict get $row label] [dict get $row step]]
        }
    }
    if {[llength $list] < 20} {
        error "noise: [llength $list] $kind kicks, 20 at least"
    }
    return [lsort -real -index 0 $list]
}

# RAW FILES
# ngspice's raw file of a real plot, ascii or binary, as a dict of vectors.
proc noise::read_raw {path} {
    if {![file isfile $path]} {
        error "noise: ngspice wrote no $path"
    }
    set file [open $path rb]
    set bytes [read $file]
    close $file
    set binary [string first "\nBinary:\n" $bytes]
    set ascii [string first "\nValues:\n" $bytes]
    set mark [expr {$binary >= 0 ? $binary : $ascii}]
    if {$mark < 0} {
        error "noise: $path is not a raw file"
    }
    set header [string range $bytes 0 $mark]
    lassign [raw_header $path $header] names points
    set count [llength $names]
    if {$binary >= 0} {
        set values [string range $bytes [expr {$binary + 9}] end]
        if {[string length $values] != 8 * $points * $count} {
            error "noise: $path holds [string length $values] bytes for $points points of $count variables"
        }
        binary scan $values q* numbers
    } else {
        set numbers {}
        set position 0
        set fields [regexp -all -inline {\S+} [string range $bytes [expr {$ascii + 9}] end]]
        if {[llength $fields] != $points * ($count + 1)} {
            error "noise: $path holds [llength $fields] numbers for $points points of $count variables"
        }
        for {set k 0} {$k < $points} {incr k} {
            if {[lindex $fields $position] ne $k} {
                error "noise: $path has point [lindex $fields $position] where $k belongs"
            }
            incr position
            foreach value [lrange $fields $position [expr {$position + $count - 1}]] {
                if {![regexp {^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $value]} {
                    error "noise: $path has \"$value\" at point $k"
                }
                lappend numbers $value
            }
            incr position $count
        }
    }
    set data [dict create]
    set index 0
    foreach name $names {
        set column {}
        for {set k $index} {$k < [llength $numbers]} {incr k $count} {
            set value [lindex $numbers $k]
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "noise: $path has a value that is not a number for $name"
            }
            lappend column $value
        }
        dict set data $name $column
        incr index
    }
    return $data
}

proc noise::raw_header {path header} {
    if {![regexp -line {^No\. Variables:\s*(\d+)\s*$} $header -> count] ||
            ![regexp -line {^No\. Points:\s*(\d+)\s*$} $header -> points] ||
            ![regexp {\nVariables:\s*\n(.*)$} $header -> variables]} {
        error "noise: $path has no raw header"
    }
    if {[regexp -line {^Flags:.*complex} $header]} {
        error "noise: $path holds a complex plot"
    }
    set names {}
    foreach line [split [string trim $variables] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 2 || [lindex $fields 0] ne [llength $names]} {
            error "noise: $path has a garbled variable line: $line"
        }
        lappend names [lindex $fields 1]
    }
    if {[llength $names] != $count} {
        error "noise: $path lists [llength $names] of $count variables"
    }
    return [list $names $points]
}

# Names of the vectors of a raw file, from its header alone.
proc noise::raw_names {path} {
    if {![file isfile $path]} {
        error "noise: ngspice wrote no $path"
    }
    set file [open $path rb]
    set bytes [read $file]
    close $file
    set mark [string first "\nBinary:\n" $bytes]
    if {$mark < 0} {
        set mark [string first "\nValues:\n" $bytes]
    }
    if {$mark < 0} {
        error "noise: $path is not a raw file"
    }
    return [lindex [raw_header $path [string range $bytes 0 $mark]] 0]
}

# Devices among the vector names of a noise plot: each onoise_DEVICE that is not a part (onoise_DEVICE_PART)
# of another.
proc noise::devices {names} {
    set names [lmap name $names {
        if {![regexp {^onoise_(.+)$} $name -> device] || $device eq "spectrum"} continue
        set device
    }]
    set known [dict create]
    foreach name $names {
        dict set known $name 1
    }
    set devices {}
    foreach name $names {
        set part 0
        set cut [string length $name]
        while {[set cut [string last _ $name [expr {$cut - 1}]]] > 0} {
            if {[dict exists $known [string range $name 0 [expr {$cut - 1}]]]} {
                set part 1
                break
            }
        }
        if {!$part} {
            lappend devices $name
        }
    }
    return $devices
}

# Output noise (V^2/Hz) of the devices whose names match a pattern. Returns {frequencies spectrum}.
proc noise::output_noise {data pattern} {
    lassign [referred $data $pattern] frequencies spectrum
    set gains [lmap out [measure::column $data onoise_spectrum] in [measure::column $data inoise_spectrum] {
        expr {$out / $in}
    }]
    return [list $frequencies [lmap s $spectrum g $gains {expr {$s * $g * $g}}]]
}

# Noise of the devices whose names match a pattern, referred to the analysis input: a current into the node
# (A^2/Hz) when the input is a current source there, a voltage (V^2/Hz) when it is a voltage source.
# Returns {frequencies spectrum count}.
proc noise::referred {data pattern} {
    set frequencies [measure::column $data frequency]
    set output [measure::column $data onoise_spectrum]
    set input [measure::column $data inoise_spectrum]
    set chosen [lmap device [devices [dict keys $data]] {
        if {![regexp $pattern $device]} continue
        set device
    }]
    if {![llength $chosen]} {
        error "noise: no device matches $pattern in the noise plot"
    }
    set sums [lrepeat [llength $frequencies] 0.0]
    foreach device $chosen {
        set sums [lmap sum $sums value [dict get $data onoise_$device] {expr {$sum + $value * $value}}]
    }
    set spectrum [lmap sum $sums out $output in $input {
        if {$out <= 0 || $in <= 0} {
            error "noise: the noise plot has no gain at a frequency"
        }
        expr {$sum * ($in / $out) * ($in / $out)}
    }]
    return [list $frequencies $spectrum [llength $chosen]]
}

# Gain from the analysis input to the output at the lowest frequency of a noise plot.
proc noise::low_gain {data} {
    set output [lindex [measure::column $data onoise_spectrum] 0]
    set input [lindex [measure::column $data inoise_spectrum] 0]
    if {$input <= 0} {
        error "noise: the noise plot has no input noise"
    }
    return [expr {$output / $input}]
}

# SPECTRA
# Log-log interpolation of a spectrum, which must cover the frequency.
proc noise::at {frequencies spectrum frequency} {
    set first [lindex $frequencies 0]
    set last [lindex $frequencies end]
    if {$frequency < $first * (1 - 1e-9) || $frequency > $last * (1 + 1e-9)} {
        error "noise: [format %.4g $frequency] Hz lies outside the analysis, $first to $last Hz"
    }
    set k 1
    while {$k < [llength $frequencies] - 1 && [lindex $frequencies $k] < $frequency} {
        incr k
    }
    set f0 [lindex $frequencies [expr {$k - 1}]]
    set f1 [lindex $frequencies $k]
    set s0 [lindex $spectrum [expr {$k - 1}]]
    set s1 [lindex $spectrum $k]
    set x [expr {log($frequency / $f0) / log($f1 / $f0)}]
    if {$s0 <= 0 || $s1 <= 0} {
        return [expr {$s0 + ($s1 - $s0) * $x}]
    }
    return [expr {exp(log($s0) + (log($s1) - log($s0)) * $x)}]
}

proc noise::grid {low high per_decade} {
    set count [expr {int(round(log10($high / $low) * $per_decade))}]
    if {$count < 1} {
        error "noise: empty band from $low to $high Hz"
    }
    return [lmap k [lsearch -all [lrepeat [expr {$count + 1}] x] x] {
        expr {$low * pow($high / $low, double($k) / $count)}
    }]
}

proc noise::integrate {grid values} {
    set sum 0.0
    foreach f0 [lrange $grid 0 end-1] f1 [lrange $grid 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($f1 - $f0)}]
    }
    return $sum
}

# BIAS POINTS
# A bias point is {label frequencies spectrum}: the label, and the current noise density (A^2/Hz, one-sided)
# at the node on the analysis grid. A value is interpolated linearly in the label between {label value} pairs
# given in any order, and held at the end points outside them.
proc noise::at_label {points label} {
    set points [lsort -real -index 0 $points]
    if {$label <= [lindex $points 0 0]} {
        return [lindex $points 0 1]
    }
    if {$label >= [lindex $points end 0]} {
        return [lindex $points end 1]
    }
    foreach p0 [lrange $points 0 end-1] p1 [lrange $points 1 end] {
        lassign $p0 l0 v0
        lassign $p1 l1 v1
        if {$label >= $l0 && $label <= $l1} {
            return [expr {$l1 == $l0 ? $v0 : $v0 + ($v1 - $v0) * ($label - $l0) / ($l1 - $l0)}]
        }
    }
    error "noise: bias label $label not placed"
}

# EDGE NOISE FROM THE SENSITIVITY
# The current at a kick's time is taken as noise of the density of its bias point, so an edge moves by
# sum h sqrt(S) e^(-j 2 pi f tau) dtau at frequency f, and K(f) is the square of its magnitude. The edge
# sequence, sampled at the rate of its edges, then has the one-sided density K(f) plus K at every multiple of
# the rate on either side, which is where the white floor comes from.
proc noise::kernel {sensitivity points frequency} {
    set values [lmap point $points {
        lassign $point label frequencies spectrum
        list $label [at $frequencies $spectrum $frequency]
    }]
    set real 0.0
    set imaginary 0.0
    set omega [expr {2 * acos(-1) * $frequency}]
    foreach kick $sensitivity {
        lassign $kick tau h label step
        set amplitude [expr {$h * $step * sqrt(max(0.0, [at_label $values $label]))}]
        set real [expr {$real + $amplitude * cos($omega * $tau)}]
        set imaginary [expr {$imaginary - $amplitude * sin($omega * $tau)}]
    }
    return [expr {$real * $real + $imaginary * $imaginary}]
}

proc noise::edge_spectrum {sensitivity points grid rate highest} {
    set aliases 0.0
    for {set m 1} {$m * $rate <= $highest} {incr m} {
        set aliases [expr {$aliases + 2 * [kernel $sensitivity $points [expr {$m * $rate}]]}]
    }
    if {$aliases == 0.0} {
        error "noise: no multiple of [format %.4g $rate] Hz inside the analysis"
    }
    return [lmap f $grid {expr {[kernel $sensitivity $points $f] + $aliases}}]
}

# Variance of one edge, K integrated over the analysis.
proc noise::edge_variance {sensitivity points frequencies} {
    return [integrate $frequencies [lmap f $frequencies {kernel $sensitivity $points $f}]]
}

# LOOP TRANSFER
# First-order closed loop H = 1 / (1 + j f / f_bw). Line stage noise reaches the mean output edge with
# weight c_s and is taken back through the loop with weight 3/8 H, since the loop holds t8.
proc noise::line_factor {frequency bandwidth} {
    variable stage_weights
    variable loop_weight
    set x [expr {$frequency / $bandwidth}]
    set h2 [expr {1.0 / (1 + $x * $x)}]
    set sum 0.0
    foreach c $stage_weights {
        set sum [expr {$sum + $c * $c - 2 * $loop_weight * $c * $h2 + $loop_weight * $loop_weight * $h2}]
    }
    return $sum
}

proc noise::low_pass {frequency bandwidth} {
    set x [expr {$frequency / $bandwidth}]
    return [expr {1.0 / (1 + $x * $x)}]
}

proc noise::high_pass {frequency bandwidth} {
    set x [expr {$frequency / $bandwidth}]
    return [expr {$x * $x / (1 + $x * $x)}]
}

# Spectra (s^2/Hz, one-sided, of the mean output edge against the reference) of each source on the grid.
proc noise::budget {parts grid} {
    variable frequency
    variable loop_weight
    variable pump_duty
    set bandwidth [dict get $parts bandwidth]
    set sources [dict create]
    foreach f $grid stage [dict get $parts stage_spectrum] bias [dict get $parts bias_spectrum] \
            pump [dict get $parts pump_spectrum] combiner [dict get $parts combiner_spectrum] \
            output [dict get $parts output_spectrum] {
        dict lappend sources line [expr {$stage * [line_factor $f $bandwidth]}]
        dict lappend sources refbuf $stage
        dict lappend sources bias [expr {$loop_weight ** 2 * [high_pass $f $bandwidth] *
            ([dict get $parts gain] / [dict get $parts bias_gain]) ** 2 * $bias}]
        dict lappend sources pump [expr {$loop_weight ** 2 * [low_pass $f $bandwidth] * $pump_duty * $pump /
            ([dict get $parts current] * $frequency) ** 2}]
        dict lappend sources c2c [expr {$loop_weight ** 2 * [low_pass $f $bandwidth] * 2 *
            2 * [dict get $parts c2c_variance] / $frequency}]
        dict lappend sources combiner $combiner
        dict lappend sources outbuf $output
    }
    return $sources
}

proc noise::rms {grid spectrum} {
    return [expr {sqrt([integrate $grid $spectrum])}]
}

proc noise::dbc {spectrum} {
    variable carrier
    return [lmap s $spectrum {
        expr {$s > 0 ? 10 * log10(0.5 * (2 * acos(-1) * $carrier) ** 2 * $s) : -400.0}
    }]
}

# NOISE DECKS
# Schematic cells at DC, in two decks. The line deck holds the line's bias and a chain of refbuf, eight stages
# and the dummy with the drawn tap wiring, xs1 being the stage whose devices are read. The output deck holds
# the combiner with its taps held through the tap's source impedance, the output buffer into 150 fF, and one
# converter with its input balanced. The operating point is found with KLU and shunts, and the noise deck
# starts from it with the Sparse solver, because KLU breaks .noise in ngspice.
proc noise::dc_text {part title code vctrl} {
    variable ibp_volts
    variable swing
    variable tap_r
    variable tap_c
    variable tap_ground
    variable tap_across
    variable stage_points
    variable output_ends
    set vcc [env SIGNOFF_VCC]
    set vdd [env SIGNOFF_VDD]
    set low [expr {$vcc - $swing}]
    set middle [expr {$vcc - 0.5 * $swing}]
    set text "$title
.include [env SIGNOFF_HEADER]
.include [env SIGNOFF_NETLIST]
vvcc vcc 0 $vcc
vvdd vdd 0 $vdd
"
    if {$part eq "line"} {
        lassign [line::bits $code] b0 b1 b2
        set first [lindex $stage_points 0]
        append text "vband0 band0 0 $b0
vband1 band1 0 $b1
vband2 band2 0 $b2
vctl vctrl 0 dc $vctrl ac 1
vibp ibp 0 $ibp_volts
xref pbias nbias vcc 0 ireference
xdac ix iband band0 band1 band2 vdd 0 banddac
xbias vctrl vmid vwlo vwhi ibp ix iband vtb vpg pbias nbias vcc 0 linebias
cw_vpg vpg 0 5f
cw_vtb vtb 0 5f
vrefp srcp 0 [expr {$vcc - 0.3 + 0.5 * $first}]
vrefn srcn 0 [expr {$vcc - 0.3 - 0.5 * $first}]
rsrcp srcp refp 50
rsrcn srcn refn 50
xs0 refp refn t0p t0n vpg vtb vcc 0 stage
"
        for {set k 1} {$k <= 9} {incr k} {
            set in [expr {$k - 1}]
            set out [expr {$k == 9 ? "d" : $k}]
            append text "xs$k t${in}p t${in}n t${out}p t${out}n vpg vtb vcc 0 stage\n"
        }
        for {set k 0} {$k <= 8} {incr k} {
            append text "cg${k}p t${k}p 0 $tap_ground\ncg${k}n t${k}n 0 $tap_ground\ncx$k t${k}p t${k}n $tap_across\n"
        }
        append text "izs t1n t1p dc 0 ac 1\n"
        return $text
    }

    append text "vm0 m0 0 0\nvm1 m1 0 $vdd\n"
    for {set k 0} {$k < 8} {incr k} {
        if {$k == 0} {
            set p [expr {$middle + [lindex $output_ends 0]}]
            set n $middle
        } else {
            set p $low
            set n $vcc
        }
        append text "vc${k}p sc${k}p 0 dc $p[expr {$k == 0 ? " ac 1" : ""}]\nvc${k}n sc${k}n 0 $n\n"
        append text "rc${k}p sc${k}p c${k}p $tap_r\nrc${k}n sc${k}n c${k}n $tap_r\n"
        append text "cc${k}p c${k}p 0 $tap_c\ncc${k}n c${k}n 0 $tap_c\n"
    }
    set taps [join [lmap k {0 1 2 3 4 5 6 7} {string cat c${k}p " " c${k}n}]]
    append text "xcomb $taps m0 m1 combp combn vcc 0 combiner
cw_combp combp 0 20f
cw_combn combn 0 20f
xob combp combn outp outn vcc 0 outbuf
cloadp outp 0 150f
cloadn outn 0 150f
izc combn combp dc 0 ac 1
izo outn outp dc 0 ac 1
vkp skp 0 dc $middle ac 1
vkn skn 0 dc $middle
rkp skp kp $tap_r
rkn skn kn $tap_r
ckp kp 0 $tap_c
ckn kn 0 $tap_c
xc kp kn kout vcc vdd 0 c2c
cw_kout kout 0 30f
"
    return $text
}

# Operating point of a deck, as node sets, and the names of its noise vectors from a one-point analysis, which
# KLU may get wrong in value but not in name.
proc noise::dc_state {dir part code vctrl} {
    variable output_sweep
    variable swing
    set deck [file join $dir noise_${part}_state.sp]
    set state [file join $dir noise_${part}_state.txt]
    set names [file join $dir noise_${part}_names.raw]
    file delete $state $names
    set analysis [expr {$part eq "line" ? "v(t1p,t1n) izs" : "v(combp,combn) izc"}]
    set sweep [file join $dir noise_${part}_sweep.dat]
    file delete $sweep
    set control ""
    if {$part eq "output"} {
        lassign $output_sweep low high step
        set middle [expr {[env SIGNOFF_VCC] - 0.5 * $swing}]
        set control "option klu
dc vc0p [expr {$middle + $low}] [expr {$middle + $high + 0.5 * $step}] $step
let drive = v(c0p) - v(c0n)
let combiner = v(combp) - v(combn)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata $sweep drive combiner
"
    }
    write $deck "[dc_text $part "noise bench: operating point of the $part deck" $code $vctrl].control
set num_threads=1
option klu
option rshunt=1e12
op
wrnodev $state
option sparse
set filetype=binary
noise $analysis dec 1 1e6 1e7 1
setplot previous
write $names
$control.endc
.end"
    # The output deck lost its operating point at 1 Tohm and 10 Gohm at ss, so it starts at 1 Gohm, and the
    # decks after it start from the shunt that served it.
    if {$part eq "output"} {
        set line::shunt_served [expr {[llength $line::shunts] - 1}]
    }
    spice::timed noise::cpu dc {line::simulate_deck $deck}
    if {![file exists $state]} {
        error "noise: the operating point of the $part deck wrote no node voltages"
    }
    set file [open $state]
    set text [read $file]
    close $file
    if {[regexp -nocase {nan|inf} $text]} {
        error "noise: the operating point of the $part deck holds a nan"
    }
    set nodeset [file join $dir noise_${part}_nodeset.inc]
    write $nodeset [regsub -all -line {^\.ic } $text {.nodeset }]
    set drives {}
    if {$part eq "output"} {
        set data [measure::read_wrdata $sweep]
        set drives [drives [measure::column $data drive] [measure::column $data combiner]]
    }
    return [list $nodeset [devices [raw_names $names]] $drives]
}

# Drives of t0 (its differential voltage into the source impedance) for the combiner's bias points: the ends,
# and where a sweep of t0 puts the combiner's output at each label. The output must rise through the sweep.
proc noise::drives {swept outputs} {
    variable output_ends
    variable output_labels
    set drives [list [lindex $output_ends 0]]
    foreach label $output_labels {
        set found ""
        foreach d0 [lrange $swept 0 end-1] d1 [lrange $swept 1 end] o0 [lrange $outputs 0 end-1] o1 [lrange $outputs 1 end] {
            if {$o0 < $label && $o1 >= $label} {
                set found [expr {$d0 + ($d1 - $d0) * ($label - $o0) / ($o1 - $o0)}]
                break
            }
        }
        if {$found eq ""} {
            error "noise: the combiner's output does not rise through [format %.3f $label] V in the sweep of t0"
        }
        lappend drives $found
    }
    lappend drives [lindex $output_ends 1]
    return $drives
}

# Vectors that a noise plot keeps: the spectra and the devices matching a pattern.
proc noise::kept {devices pattern} {
    set chosen [lmap device $devices {
        if {![regexp $pattern $device]} continue
        string cat onoise_$device
    }]
    if {![llength $chosen]} {
        error "noise: no device matches $pattern"
    }
    return [concat frequency onoise_spectrum inoise_spectrum $chosen]
}

proc noise::dc_deck {dir part code vctrl state} {
    variable stage_points
    variable output_labels
    variable noise_grid
    variable swing
    variable patterns
    lassign $state nodeset devices drives
    set vcc [env SIGNOFF_VCC]
    set middle [expr {$vcc - 0.5 * $swing}]
    set values [file join $dir noise_${part}_values.txt]
    set control "set num_threads=1
option rshunt=1e12
set filetype=binary
op
"
    if {$part eq "line"} {
        append control "noise v(vpg) vctl $noise_grid 1
setplot previous
write [file join $dir bias.raw] [kept $devices [dict get $patterns bias]]
"
        set k 0
        foreach volts $stage_points {
            append control "alter vrefp dc = [expr {$vcc - 0.3 + 0.5 * $volts}]
alter vrefn dc = [expr {$vcc - 0.3 - 0.5 * $volts}]
op
let stage_label_$k = v(t0p) - v(t0n)
print stage_label_$k [expr {$k ? ">>" : ">"}] $values
noise v(t1p,t1n) izs $noise_grid 1
setplot previous
write [file join $dir stage_$k.raw] [kept $devices [dict get $patterns stage]]
"
            incr k
        }
    } else {
        append control "noise v(xc.op,xc.on) vkp $noise_grid 1
setplot previous
write [file join $dir c2c.raw] [kept $devices [dict get $patterns c2c]]
"
        set k 0
        foreach volts $drives {
            append control "alter vc0p dc = [expr {$middle + $volts}]
op
let combiner_label_$k = v(combp) - v(combn)
let output_label_$k = v(outp) - v(outn)
print combiner_label_$k [expr {$k ? ">>" : ">"}] $values
print output_label_$k >> $values
noise v(combp,combn) izc $noise_grid 1
setplot previous
write [file join $dir combiner_$k.raw] [kept $devices [dict get $patterns combiner]]
noise v(outp,outn) izo $noise_grid 1
setplot previous
write [file join $dir output_$k.raw] [kept $devices [dict get $patterns output]]
"
            if {$k == [lsearch -exact $output_labels 0] + 1} {
                append control "noise v(xcomb.b0p,xcomb.b0n) vc0p $noise_grid 1
setplot previous
write [file join $dir combiner_input.raw] [kept $devices [dict get $patterns combiner_input]]
"
            }
            incr k
        }
    }
    set deck [file join $dir noise_$part.sp]
    write $deck "[dc_text $part "noise bench: device noise of the $part deck at its bias points" $code $vctrl].include $nodeset
.control
$control.endc
.end"
    return $deck
}

# The pump alone with UP and DN both on, its bias current from the lock point, vmid from the window, and
# vctrl held at the lock point through 10 kohm.
proc noise::pump_deck {dir loop} {
    variable noise_grid
    variable hold_r
    set vdd [env SIGNOFF_VDD]
    set text "noise bench: pump noise with both switches on\n"
    append text ".include [env SIGNOFF_HEADER]\n.include [env SIGNOFF_NETLIST]\n"
    if {![spice::has_subckt sg13g2_inv_1]} {
        append text ".include [file join [env PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]\n"
    }
    if {![spice::has_subckt pump]} {
        error "noise: the pump is not in the netlist"
    }
    append text "vvdd vdd 0 $vdd
vup up 0 $vdd
vupb upb 0 0
vdn dn 0 $vdd
vdnb dnb 0 0
vhold hold 0 0
vset set 0 [dict get $loop vctrl]
rhold set vctrl $hold_r
vmid vmid 0 [dict get $loop vmid]
iibias ibias 0 [dict get $loop ibias]
xpump up upb dn dnb hold vctrl vmid ibias vdd 0 pump
izp 0 vctrl dc 0 ac 1
.control
set num_threads=1
set filetype=binary
op
noise v(vctrl) izp $noise_grid 1
setplot previous
write [file join $dir pump.raw]
.endc
.end"
    set deck [file join $dir noise_pump.sp]
    write $deck $text
    return $deck
}

# labels printed by the DC deck
proc noise::labels {dir part prefix count} {
    set path [file join $dir noise_${part}_values.txt]
    if {![file exists $path]} {
        error "noise: ngspice wrote no $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set labels {}
    for {set k 0} {$k < $count} {incr k} {
        lappend labels [fit::value $text ${prefix}_label_$k]
    }
    return $labels
}

# Differential slope of a tap's rising crossings, from the samples either side of each.
proc noise::slope {data tap} {
    set times [measure::column $data time]
    set values [lmap p [measure::column $data v(t${tap}p)] n [measure::column $data v(t${tap}n)] {expr {$p - $n}}]
    set slopes {}
    set previous_t ""
    foreach t $times v $values {
        if {$previous_t ne "" && $previous_v < 0 && $v >= 0 && $t > $previous_t} {
            lappend slopes [expr {($v - $previous_v) / ($t - $previous_t)}]
        }
        set previous_t $t
        set previous_v $v
    }
    if {[llength $slopes] < 3} {
        error "noise: t$tap has [llength $slopes] rising crossings"
    }
    return [expr {[tcl::mathop::+ {*}$slopes] / [llength $slopes]}]
}

# MAIN
proc noise::main {argv} {
    variable period
    variable pre_periods
    variable band_low
    variable band_high
    variable points_per_decade
    variable cpu
    if {[llength $argv]} {
        error "noise: unknown arguments $argv"
    }
    set dir [file normalize [env SIGNOFF_DIR]]
    file mkdir $dir
    set grid [grid $band_low $band_high $points_per_decade]

    # loop gain at the lock point
    set loop [spice::timed noise::cpu loop_gain {loop_gain $dir}]
    set code [dict get $loop code]
    set vctrl [dict get $loop vctrl]

    # device noise at the bias points
    foreach part {line output} {
        set state [dc_state $dir $part $code $vctrl]
        spice::timed noise::cpu dc {spice::simulate [dc_deck $dir $part $code $vctrl $state]}
    }
    spice::timed noise::cpu pump {spice::simulate [pump_deck $dir $loop]}

    # Kicks: a run without them places the targets and settles the block, whose crossings drift by tenths of a
    # ps a period for some tens of ns after the operating point as the HBTs warm up. The run with the kicks
    # starts from its end state, a whole number of periods in.
    set stop [expr {$pre_periods * $period}]
    set deck [isf_deck $dir isf_plain $code $vctrl {} $stop]
    spice::timed noise::cpu isf {line::simulate_deck $deck}
    set anchors [anchors [measure::read_wrdata [file join $dir isf_plain.dat]]]
    set plan [kick_plan $anchors]
    set deck [isf_deck $dir isf $code $vctrl $plan [expr {[periods_needed] * $period}] [settled_state $dir] $anchors]
    spice::timed noise::cpu isf {line::simulate_deck $deck}
    write [file join $dir loop.txt] $loop
    report $dir $loop $grid
    dict for {name seconds} $cpu {
        puts "cpu_${name}_s = [format %.0f $seconds]"
    }
}

# FIGURES
# From the run folder: the kicks, the noise plots and the loop gain.
proc noise::report {dir loop grid} {
    variable frequency
    variable carrier
    variable inner_levels
    variable stage_points
    variable output_labels
    variable linearity_limit_pct
    variable patterns
    set code [dict get $loop code]
    set vctrl [dict get $loop vctrl]
    set plan [kick_plan [anchors [measure::read_wrdata [file join $dir isf_plain.dat]]]]
    set data [measure::read_wrdata [file join $dir isf.dat]]
    set rows [read_kicks $data $plan]
    set table [list "# kind index size tau_ps h_ps_per_fc next_ps_per_fc third_ps_per_fc label_mv,\
        written by benches/noise.tcl"]
    foreach row $rows {
        lappend table [format "%-8s %2d %d %8.2f %9.4f %9.4f %9.4f %8.2f" [dict get $row kind] [dict get $row index] \
            [dict get $row size] [expr {1e12 * [dict get $row tau]}] [expr {1e-3 * [dict get $row h]}] \
            [expr {1e-3 * [dict get $row h1]}] [expr {1e-3 * [dict get $row h2]}] [expr {1e3 * [dict get $row label]}]]
    }
    write [file join $dir isf.txt] [join $table \n]

    # linearity of the kicks
    set worst 0.0
    foreach kind {stage combiner output} {
        set value [nonlinearity $rows $kind]
        puts "isf_nonlinearity_${kind}_pct = [format %.3g $value]"
        set worst [expr {max($worst, $value)}]
    }
    if {$worst > $linearity_limit_pct} {
        error "noise: a doubled kick departs [format %.1f $worst] % from linear, over $linearity_limit_pct %"
    }

    # current noise of each node at its bias points
    set points [dict create stage {} combiner {} output {}]
    set outputs [expr {[llength $output_labels] + 2}]
    foreach kind {stage combiner output} part {line output output} count [list [llength $stage_points] $outputs $outputs] {
        foreach label [labels $dir $part $kind $count] k [lsearch -all [lrepeat $count x] x] {
            set raw [read_raw [file join $dir ${kind}_$k.raw]]
            lassign [referred $raw [dict get $patterns $kind]] frequencies spectrum
            dict lappend points $kind [list $label $frequencies $spectrum]
        }
    }

    # edge noise of each kicked node: a tap's edges come at the reference rate, the output's at 3.2 GHz
    set parts [dict create bandwidth [dict get $loop bandwidth] gain [dict get $loop gain] \
        current [dict get $loop current]]
    foreach kind {stage combiner output} rate [list $frequency $carrier $carrier] {
        set sensitivity [sensitivity $rows $kind]
        dict set parts ${kind}_spectrum [edge_spectrum $sensitivity [dict get $points $kind] $grid $rate \
            [lindex $frequencies end]]
        dict set parts ${kind}_variance [edge_variance $sensitivity [dict get $points $kind] $frequencies]
    }

    # bias, pump and converter
    set bias [read_raw [file join $dir bias.raw]]
    lassign [output_noise $bias [dict get $patterns bias]] frequencies spectrum
    dict set parts bias_gain [low_gain $bias]
    dict set parts bias_spectrum [lmap f $grid {at $frequencies $spectrum $f}]
    lassign [referred [read_raw [file join $dir pump.raw]] [dict get $patterns pump]] frequencies spectrum
    dict set parts pump_spectrum [lmap f $grid {at $frequencies $spectrum $f}]
    set converter [read_raw [file join $dir c2c.raw]]
    lassign [output_noise $converter [dict get $patterns c2c]] frequencies output_spectrum
    set converter_gain [low_gain $converter]
    set slope [expr {0.5 * ([slope $data 0] + [slope $data 8])}]
    dict set parts c2c_variance [expr {[integrate $frequencies $output_spectrum] / ($converter_gain * $slope) ** 2}]

    # the combiner's input pair and inner levels
    set input [read_raw [file join $dir combiner_input.raw]]
    lassign [output_noise $input [dict get $patterns combiner_input]] frequencies output_spectrum
    set input_variance [expr {[integrate $frequencies $output_spectrum] / ([low_gain $input] * $slope) ** 2}]
    set scale [expr {1.0 + $inner_levels}]
    dict set parts combiner_spectrum [lmap value [dict get $parts combiner_spectrum] {
        expr {$scale * $value + 2 * $input_variance / $carrier}
    }]
    set output_level [dict get $parts combiner_variance]
    dict set parts combiner_variance [expr {$scale * $output_level + $input_variance}]

    # budget
    set sources [budget $parts $grid]
    set total [lrepeat [llength $grid] 0.0]
    dict for {name spectrum} $sources {
        set total [lmap a $total b $spectrum {expr {$a + $b}}]
    }
    set names [dict keys $sources]
    set lines [list "# offset_hz [join $names { }] total, dBc/Hz at [format %.1f [expr {$carrier * 1e-9}]] GHz,\
        written by benches/noise.tcl"]
    set columns [lmap name $names {dbc [dict get $sources $name]}]
    lappend columns [dbc $total]
    set index 0
    foreach f $grid {
        set line [format %.6e $f]
        foreach column $columns {
            append line [format " %.2f" [lindex $column $index]]
        }
        lappend lines $line
        incr index
    }
    write [file join $dir phase_noise.txt] [join $lines \n]

    # figures
    puts "note: lock band [dict get $loop code] at vctrl [format %.4f $vctrl] V, line gain\
        [format %.4f [expr {1e9 * [dict get $loop gain]}]] ns/V, pump [format %.1f [expr {1e6 * [dict get $loop current]}]] uA\
        into [format %.3f [expr {1e12 * [dict get $loop capacitance]}]] pF"
    puts "note: the figures are an estimate from simulated sensitivities (kicks on the extracted block) and device\
        noise (.noise on the schematic cells), not a noise transient"
    puts "loop_bw_mhz = [format %.4g [expr {1e-6 * [dict get $loop bandwidth]}]]"
    puts "k_ns_per_v = [format %.4g [expr {1e9 * [dict get $loop gain]}]]"
    puts "lock_code = $code"
    puts "lock_vctrl = [format %.4f $vctrl]"
    puts "isf_stage_memory_share = [format %.3g [memory_share $rows]]"
    foreach kind {stage combiner output} {
        set peak 0.0
        foreach kick [sensitivity $rows $kind] {
            set peak [expr {max($peak, abs([lindex $kick 1]))}]
        }
        puts "isf_${kind}_peak_ps_per_fc = [format %.4g [expr {1e-3 * $peak}]]"
        puts "edge_${kind}_fs = [format %.4g [expr {1e15 * sqrt([dict get $parts ${kind}_variance])}]]"
    }
    puts "edge_combiner_output_level_fs = [format %.4g [expr {1e15 * sqrt($output_level)}]]"
    puts "edge_combiner_input_pair_fs = [format %.4g [expr {1e15 * sqrt($input_variance)}]]"
    puts "edge_c2c_fs = [format %.4g [expr {1e15 * sqrt([dict get $parts c2c_variance])}]]"
    foreach name $names {
        puts "rj_${name}_ps = [format %.4g [expr {1e12 * [rms $grid [dict get $sources $name]]}]]"
    }
    puts "rj_rms_ps = [format %.4g [expr {1e12 * [rms $grid $total]}]]"
}

if {[info script] eq $::argv0} {
    if {[catch {noise::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
