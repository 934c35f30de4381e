#!/usr/bin/env tclsh

set root [pwd]
set benches [file dirname [file normalize [info script]]]
source [file join $benches loop.tcl]

namespace eval sweep {
    variable references {760e6 780e6 800e6 820e6 840e6}
    variable modes {1x 0 2x 1 4x 2}

    # limits of the specification that a point is held to
    variable tuning_max 30.0
    variable overlap_min 0.3333
    variable frequency_tolerance 0.005
    variable duty_min 45.0
    variable duty_max 55.0
    variable lock_max_us 5.0
    variable count_tolerance 1

    # A lock point outside the comparator window makes the logic step the band, at most this often here.
    variable drift_steps 2

    # A sound lock band ramp on the line view and the combiner's runs at a fixed vctrl on the whole block must
    # place lock in one band within this of each other, about 16 ps of line delay, or the point is undecided.
    variable vctrl_agreement 0.02

    # A lag fit above this, near the 0.30 V top of line::lag's scan and nearly three times the 90 mV that the
    # bias path lags a ramp by, found no shift that lays the ramp's halves on each other.
    variable lag_limit 0.25

    variable points {}
    variable shared {}
}

proc sweep::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "sweep: $name is not set"
    }
    return $::env($name)
}

proc sweep::megahertz {frequency} {
    return [expr {round($frequency * 1e-6)}]
}

# Each point is measured inside a catch, so a point that fails is kept with its reason and the sweep goes on.
proc sweep::point {name fields script} {
    variable points
    set before [spice::child_cpu]
    set failed [catch {uplevel 1 $script} result]
    set spent [expr {round([spice::child_cpu] - $before)}]
    if {$failed} {
        set result [dict create failures [list [lindex [split $result \n] 0]]]
    }
    set result [dict merge $fields $result]
    dict set result point $name
    dict set result cpu_s $spent
    if {![dict exists $result failures]} {
        dict set result failures {}
    }
    lappend points $result
    return $result
}

# BAND
# The line bench's curves, one ramp a band at the band's own reference, with the window levels of its
# bandwidth deck.
proc sweep::band_figures {code previous} {
    variable tuning_max
    variable overlap_min
    set vdd [env SIGNOFF_VDD]
    set long [line::delay $code [line::level vwlo]]
    set centre [line::delay $code [line::level vmid]]
    set short [line::delay $code [line::level vwhi]]
    set tuning 0.0
    foreach volts [list 0.0 $vdd] {
        set tuning [expr {max($tuning, abs([line::delay $code $volts] - $centre) / $centre)}]
    }
    set result [dict create band $code delay_vwlo_ps [expr {1e12 * $long}] delay_vmid_ps [expr {1e12 * $centre}] \
        delay_vwhi_ps [expr {1e12 * $short}] window_low_pct [expr {100 * ($long / $centre - 1)}] \
        window_high_pct [expr {100 * ($short / $centre - 1)}] tuning_pct [expr {100 * $tuning}] \
        gain_ns_per_v [expr {1e9 * [line::gain $code [line::level vmid]]}] \
        f_low_mhz [expr {1e-6 / $long}] f_high_mhz [expr {1e-6 / $short}]]
    set failures {}
    if {100 * $tuning > $tuning_max} {
        lappend failures "tuning [format %.1f [expr {100 * $tuning}]] % over $tuning_max %"
    }
    if {$previous ne {}} {
        lassign $previous below_long below_short
        set overlap [expr {($long - $below_short) / min($long - $short, $below_long - $below_short)}]
        dict set result overlap $overlap
        if {$overlap < $overlap_min} {
            lappend failures "overlap [format %.3f $overlap] with band [expr {$code - 1}] under $overlap_min"
        }
    }
    dict set result failures $failures
    return $result
}

proc sweep::band_sweep {} {
    set codes $::line::codes
    set ::line::codes {}
    line::characterize
    set ::line::codes $codes
    variable shared
    foreach name {vmid vwlo vwhi} {
        dict set shared $name [line::level $name]
    }
    dict for {name value} $::line::bandwidths {
        dict set shared vctrl_bw_${name}_mhz [expr {1e-6 * $value}]
    }

    set previous {}
    foreach code $codes {
        set result [point band$code [dict create band $code] {
            line::measure_band [env SIGNOFF_DIR] $code
            band_figures $code $previous
        }]
        set previous {}
        if {[dict exists $result delay_vwlo_ps]} {
            set previous [list [expr {1e-12 * [dict get $result delay_vwlo_ps]}] \
                [expr {1e-12 * [dict get $result delay_vwhi_ps]}]]
        }
    }
}

# REFERENCE
# The logic's search: three trials at vmid from the top bit, each bit cleared where the line is shorter than
# one period. It keeps the fastest band that is still slower than the period at vmid.
proc sweep::search_code {delay_of period} {
    set trials [dict create]
    set code 0
    foreach bit {4 2 1} {
        set trial [expr {$code | $bit}]
        dict set trials $trial [{*}$delay_of $trial]
        if {[dict get $trials $trial] >= $period} {
            set code $trial
        }
    }
    return [list $code $trials]
}

# Direction of the band step that the comparator asks for at a lock point: +1 above vwhi, -1 below vwlo, 0
# inside. A band that reaches no lock point pins vctrl at the rail that shortens or lengthens its line.
proc sweep::drift {vctrl vwlo vwhi {too_slow 0}} {
    if {$vctrl eq ""} {
        return [expr {$too_slow ? 1 : -1}]
    }
    if {$vctrl > $vwhi} {
        return 1
    }
    if {$vctrl < $vwlo} {
        return -1
    }
    return 0
}

proc sweep::search_state {dir} {
    set reference $::line::reference
    set ::line::reference ""
    loop::simulate_line search [loop::line_state_deck $dir 4 0.6 search_state]
    set ::line::reference $reference
    loop::line_state_only [file join $dir search_state.ic] [loop::output_state $dir]
    set ::loop::search_state [loop::read_state [file join $dir search_state.ic]]
}

# An unsound ramp gives no lock point (doc/notes/sweep-lock-ramp.md).
proc sweep::ramp_sound {shifts} {
    variable lag_limit
    return [expr {[tcl::mathfunc::max {*}$shifts] < $lag_limit}]
}

# Band search and lock band ramp as the loop bench runs them, on the line view at the loop's reference. A sound
# ramp whose lock point lies outside the comparator window steps the band as drift tracking does. The band
# and vctrl reached seed the runs at a fixed vctrl, which decide the lock point.
proc sweep::lock_point {dir frequency} {
    variable drift_steps
    set period [expr {1.0 / $frequency}]
    set ::loop::period $period
    set ::line::fixed_period $period
    set ::line::reference [loop::reference 0]
    set ::line::curves [dict create]
    set ::line::shifts [dict create]

    lassign [search_code [list loop::trial $dir] $period] code trials
    set result [dict create searched $code trials [dict map {trial delay} $trials {expr {1e12 * $delay}}]]
    set vwlo [dict get $::loop::levels vwlo]
    set vwhi [dict get $::loop::levels vwhi]
    set vmid [dict get $::loop::levels vmid]
    dict set result vwlo $vwlo
    dict set result vwhi $vwhi

    set ramps {}
    for {set step 0} {1} {incr step} {
        loop::measure_band $dir $code
        set shifts [dict get $::line::shifts $code]
        set vctrl [loop::vctrl_for $code $period]
        lappend ramps [list $code $vctrl [tcl::mathfunc::max {*}$shifts]]
        set seed [list $code $vmid [expr {-$::combiner::gain_guess}]]
        if {![ramp_sound $shifts]} break
        set too_slow [expr {$vctrl eq "" && $period < [loop::rise_delay $code [env SIGNOFF_VDD]]}]
        set move [drift $vctrl $vwlo $vwhi $too_slow]
        if {!$move} {
            set seed [list $code $vctrl [expr {-[line::gain $code $vctrl]}]]
            break
        }
        if {$step == $drift_steps || $code + $move < 0 || $code + $move > 7} break
        incr code $move
    }
    set ::line::reference ""
    dict set result ramps $ramps
    dict set result seed $seed
    dict set result failures {}
    return $result
}

# The output must run at the mode's multiple of the reference, and only the 3.2 GHz duty has a limit.
proc sweep::output_failures {mode ghz duty frequency} {
    variable frequency_tolerance
    variable duty_min
    variable duty_max
    set failures {}
    set expected [expr {1e-9 * [string index $mode 0] * $frequency}]
    if {abs($ghz / $expected - 1) > $frequency_tolerance} {
        lappend failures "$mode at [format %.4f $ghz] GHz"
    }
    if {$mode eq "4x" && ($duty < $duty_min || $duty > $duty_max)} {
        lappend failures "4x duty [format %.2f $duty] %"
    }
    return $failures
}

proc sweep::agreement_failures {ramp fixed} {
    variable vctrl_agreement
    if {abs($ramp - $fixed) > $vctrl_agreement} {
        return [list "the lock band ramp locks at [format %.3f $ramp] V and the combiner runs at\
            [format %.3f $fixed] V"]
    }
    return {}
}

# The whole extracted block as the combiner bench runs it, started from the lock point of the search.
proc sweep::outputs {dir frequency lock} {
    variable modes
    set period [expr {1.0 / $frequency}]
    set ::combiner::period $period
    # Every mode's window is as long as that of 4x, which holds two reference periods at 760 MHz where the
    # bench's own 1x and 2x windows hold one.
    set four [dict get $::combiner::runs 4x]
    foreach mode {1x 2x} {
        dict set ::combiner::runs $mode $four
    }
    set ::combiner::starts [dict create [env SIGNOFF_CORNER] [dict get $lock seed]]
    set outer $::env(SIGNOFF_DIR)
    set ::env(SIGNOFF_DIR) $dir
    try {
        lassign [combiner::lock] code vctrl delay slope
        lassign [combiner::lock_run $code $vctrl $slope] locked vctrl slope
        set result [dict create code $code vctrl $vctrl delay_ps [expr {1e12 * [dict get $locked delay]}]]
        set failures {}
        foreach {mode pins} $modes {
            set run $locked
            if {$mode ne "4x"} {
                set run [combiner::run final$mode $code $vctrl $mode]
            }
            lassign [combiner::output $run] ghz duty
            dict set result f${mode}_ghz $ghz
            dict set result duty${mode}_pct $duty
            lappend failures {*}[output_failures $mode $ghz $duty $frequency]
        }
        dict set result failures $failures
    } finally {
        set ::env(SIGNOFF_DIR) $outer
    }
    return $result
}

proc sweep::reference_sweep {} {
    variable references
    uplevel #0 [list source [file join $::benches combiner.tcl]]
    set dir [env SIGNOFF_DIR]
    set ::loop::levels [dict create]
    search_state $dir
    foreach frequency $references {
        set megahertz [megahertz $frequency]
        set sub [file join $dir ref$megahertz]
        file mkdir $sub [file join $sub combiner]
        point ref$megahertz [dict create reference_mhz $megahertz] {
            set result [lock_point $sub $frequency]
            if {![llength [dict get $result failures]]} {
                if {[catch {outputs [file join $sub combiner] $frequency $result} outputs]} {
                    dict set result failures [list [lindex [split $outputs \n] 0]]
                } else {
                    set result [dict merge $result $outputs]
                    lassign [lindex [dict get $result ramps] end] code vctrl lag
                    if {[ramp_sound $lag] && $code == [dict get $result code] && $vctrl ne ""} {
                        dict lappend result failures {*}[agreement_failures $vctrl [dict get $result vctrl]]
                    }
                }
            }
            set result
        }
    }
}

# MODE
# The behavioural model of bench model at the corner, its line card measured for every reference of the
# sweep: a cold start at each, then one monitor window in each mode.
proc sweep::cold_start {dir frequency} {
    variable lock_max_us
    set run cold[megahertz $frequency]
    set data [model::simulate_run $dir $run [dict create frequency $frequency duty 0.505 stop $::model::cold_stop \
        temp [env SIGNOFF_TEMP] operations {} forces {} step $::model::loop_step parts {}]]
    set visited [model::check_bands $data $run $::model::band_start $::model::cold_stop \
        [list [fit::temperature_name [env SIGNOFF_TEMP]]]]
    set result [dict create bands $visited]
    set first [model::first_lock $data]
    if {$first eq ""} {
        dict set result failures [list "no lock within [format %.1f [expr {1e6 * $::model::cold_stop}]] us"]
        return $result
    }
    set lock_us [expr {1e6 * ($first - $::model::release)}]
    dict set result lock_us $lock_us
    dict set result lock_code [model::word $data code 3 $first]
    dict set result failures [expr {$lock_us > $lock_max_us ? [list "lock after [format %.3f $lock_us] us"] : {}}]
    return $result
}

proc sweep::count_failures {mode count flag} {
    variable count_tolerance
    set expected [expr {64 * [string index $mode 0]}]
    if {abs($count - $expected) > $count_tolerance || $flag} {
        return [list "$mode count $count, flag $flag"]
    }
    return {}
}

# The model bench reads each monitor window at fixed times after its start, which a window of 256 clk_div8
# cycles outlasts below 800 MHz. The sweep stretches the slot and those times by the ratio of the periods,
# and so replaces the two readers once model.tcl is loaded.
namespace eval sweep {
    variable stretch 1.0
    variable slot {}
}

proc sweep::stretch_monitor {} {
    variable slot $::model::slot
    proc ::model::read_operations {start} {
        set operations {}
        foreach addr {2 3 4} offset {2.85e-6 2.9e-6 2.95e-6} {
            lappend operations [list [expr {$start + $offset * $::sweep::stretch}] $addr 0 0]
        }
        return $operations
    }
    proc ::model::read_slot {data start} {
        set values {}
        foreach offset {2.89e-6 2.94e-6 2.99e-6} {
            lappend values [word $data rdata 8 [expr {$start + $offset * $::sweep::stretch}]]
        }
        lassign $values status low high
        if {!(($status >> 3) & 1)} {
            error "model: the monitor window from [format %.3g $start] s did not finish"
        }
        return [dict create lock [expr {$status & 1}] cal_fail [expr {($status >> 1) & 1}] \
            flag [expr {($status >> 4) & 1}] count [expr {$low + 256 * ($high & 1)}]]
    }
}

proc sweep::monitor {dir frequency} {
    variable modes
    variable stretch
    variable slot
    set ::model::frequency $frequency
    set stretch [expr {max(1.0, 800e6 / $frequency)}]
    set ::model::slot [expr {$slot * $stretch}]
    set cases [lmap {mode pins} $modes {list $pins ""}]
    set windows [model::monitor_run $dir 0.505 $cases]
    set result [dict create]
    set failures {}
    foreach {mode pins} $modes window $windows {
        dict set result count_$mode [dict get $window count]
        dict set result flag_$mode [dict get $window flag]
        lappend failures {*}[count_failures $mode [dict get $window count] [dict get $window flag]]
    }
    dict set result failures $failures
    return $result
}

proc sweep::mode_sweep {} {
    variable references
    uplevel #0 [list source [file join $::benches model.tcl]]
    stretch_monitor
    set dir [file normalize [env SIGNOFF_DIR]]
    set ::model::cold_frequencies $references
    set ::model::out_of_range {}
    model::characterize $dir
    model::compile_line $dir
    model::compile_logic $dir
    foreach frequency $references {
        set megahertz [megahertz $frequency]
        point ref$megahertz [dict create reference_mhz $megahertz] {
            set result [cold_start $dir $frequency]
            if {[catch {monitor $dir $frequency} monitor]} {
                dict lappend result failures [lindex [split $monitor \n] 0]
            } else {
                dict lappend monitor failures {*}[dict get $result failures]
                set result [dict merge $result $monitor]
            }
            set result
        }
    }
}

# FIGURES
# Every point prints its figures under its own name, and a failing point prints sweep_failed with its reason.
proc sweep::print {} {
    variable points
    variable shared
    dict for {name value} $shared {
        puts "$name = [format %.6g $value]"
    }
    set failed 0
    foreach result $points {
        set name [dict get $result point]
        dict for {key value} $result {
            if {$key in {point failures}} continue
            if {[string is double -strict $value]} {
                puts "${name}_$key = [format %.6g $value]"
            } else {
                puts "note: $name $key $value"
            }
        }
        foreach failure [dict get $result failures] {
            puts "note: $name fails: $failure"
        }
        if {[llength [dict get $result failures]]} {
            incr failed
        }
    }
    puts "failed_points = $failed"
    puts "points = [llength $points]"
    return $failed
}

proc sweep::save {sweep path} {
    variable points
    variable shared
    set file [open $path w]
    puts $file [list sweep $sweep corner [env SIGNOFF_CORNER] cpu_total_s [expr {round([spice::child_cpu])}] \
        shared $shared]
    foreach result $points {
        puts $file $result
    }
    puts $file [list end [llength $points]]
    close $file
}

# RECORD
# The run's points file becomes doc/results/sweep-SWEEP-CORNER.md. A missing, cut or garbled file fails.
namespace eval sweep {
    variable columns {
        band {
            {band Band %d} {delay_vwlo_ps "Delay at vwlo (ps)" %.1f} {delay_vmid_ps "at vmid" %.1f}
            {delay_vwhi_ps "at vwhi" %.1f} {window_low_pct "Tuning to vwlo (%)" %+.1f}
            {window_high_pct "to vwhi (%)" %+.1f} {tuning_pct "Tuning, rail to rail (%)" %.1f}
            {gain_ns_per_v "Gain at vmid (ns/V)" %.3f} {f_low_mhz "Reference in the window (MHz)" %.0f}
            {f_high_mhz "to (MHz)" %.0f} {overlap "Overlap with the band below" %.3f}
        }
        reference {
            {reference_mhz "Reference (MHz)" %d} {trials "Trials at vmid, band: delay (ps)" trials}
            {searched "Band searched" %d} {ramps "Ramps, band: lock vctrl (V), lag fit (V)" ramps}
            {code "Band of lock" %d} {vctrl "vctrl of lock (V)" %.3f}
            {f1x_ghz "1x (GHz)" %.4f} {f2x_ghz "2x (GHz)" %.4f} {f4x_ghz "4x (GHz)" %.4f}
            {duty1x_pct "1x duty (%)" %.2f} {duty2x_pct "2x worst duty (%)" %.2f} {duty4x_pct "4x worst duty (%)" %.2f}
        }
        mode {
            {reference_mhz "Reference (MHz)" %d} {lock_us "Lock after reset (us)" %.3f} {lock_code "Band at lock" %d}
            {count_1x "Count 1x" %d} {count_2x "Count 2x" %d} {count_4x "Count 4x" %d}
            {flag_1x "Flag 1x" %d} {flag_2x "Flag 2x" %d} {flag_4x "Flag 4x" %d}
        }
    }
    variable required {
        band {band delay_vwlo_ps delay_vmid_ps delay_vwhi_ps tuning_pct}
        reference {reference_mhz searched code vctrl f4x_ghz}
        mode {reference_mhz bands}
    }
    variable titles {band "the band" reference "the reference" mode "mode and reference"}
    variable sources {
        band "Each band is one vctrl ramp of the line bench at the band's own reference, on the line view of the\
            extracted line_combiner. The window levels come from the bench's bandwidth deck, and the overlap is\
            the share of the narrower band's window that the two bands have in common."
        reference "The band search runs the logic's successive approximation on transistor trials of the line\
            view at vmid. The lock band is then ramped at the same reference, as in the loop bench, and a lock\
            point outside the comparator window steps the band as drift tracking does. A ramp whose lag fit\
            exceeds @LAG@ V gives no lock point (doc/notes/sweep-lock-ramp.md). The band of lock and\
            its vctrl come from the combiner bench's runs at a fixed vctrl on the whole extracted\
            line_combiner, started from the last ramp, which step the band in the same way. The outputs are\
            those runs at the lock point, without mismatch. Where the last ramp is sound and in the same band,\
            the two lock points must agree within @AGREEMENT@ mV, or the point is undecided and fails."
        mode "Every figure comes from the behavioural model of bench model (the line fitted at the corner, the\
            logic of rtl/ in d_cosim), with its line card measured at each reference of the sweep. The lock\
            time is that of a cold start from reset release, band search included, and each count is one\
            monitor window after lock at 50.5 % reference duty."
    }
}

proc sweep::read_points {path sweep} {
    variable required
    if {![file exists $path]} {
        error "sweep: no points file $path"
    }
    set file [open $path]
    set lines [split [string trim [read $file]] \n]
    close $file
    set head [lindex $lines 0]
    if {[catch {dict get $head sweep} name] || $name ne $sweep || ![dict exists $head corner] ||
            ![dict exists $head cpu_total_s] || ![dict exists $head shared]} {
        error "sweep: $path does not begin with the head of sweep $sweep"
    }
    set tail [lindex $lines end]
    if {[llength $lines] < 2 || [lindex $tail 0] ne "end" || [lindex $tail 1] != [llength $lines] - 2} {
        error "sweep: $path is cut short"
    }
    set points {}
    foreach line [lrange $lines 1 end-1] {
        if {[catch {dict size $line}] || ![dict exists $line point] || ![dict exists $line failures] ||
                ![dict exists $line cpu_s]} {
            error "sweep: garbled point in $path: $line"
        }
        if {![llength [dict get $line failures]]} {
            foreach key [dict get $required $sweep] {
                if {![dict exists $line $key]} {
                    error "sweep: point [dict get $line point] in $path passes without $key"
                }
            }
        }
        lappend points $line
    }
    if {![llength $points]} {
        error "sweep: $path holds no point"
    }
    return [list $head $points]
}

proc sweep::cell {result column} {
    lassign $column key heading format
    if {![dict exists $result $key]} {
        return ""
    }
    set value [dict get $result $key]
    if {$format eq "trials"} {
        return [join [lmap {code delay} $value {format "%d: %.0f" $code $delay}] ", "]
    }
    if {$format eq "ramps"} {
        return [join [lmap ramp $value {
            lassign $ramp code vctrl lag
            set text none
            if {$vctrl ne ""} {
                set text [format %.3f $vctrl]
            }
            format "%d: %s, %.3f" $code $text $lag
        }] "; "]
    }
    if {[string is double -strict $value]} {
        return [format $format $value]
    }
    return $value
}

proc sweep::markdown {sweep head points} {
    variable columns
    variable titles
    variable sources
    set corner [dict get $head corner]
    set shared [dict get $head shared]
    set headings [lmap column [dict get $columns $sweep] {lindex $column 1}]
    set out build/sweeps/$sweep-$corner
    set text "# Sweep over [dict get $titles $sweep] at $corner\n\n"
    append text "Generated by benches/sweep.tcl from the run of `make sweep-$sweep CORNER=$corner`, which runs\
        `signoff sim benches/sweeps.toml sweep_$sweep --corner $corner --out $out -j 1` and then\
        `tclsh benches/sweep.tcl record $sweep $out doc/results/sweep-$sweep-$corner.md`. Do not edit.\n\n"
    variable vctrl_agreement
    variable lag_limit
    set values [list @AGREEMENT@ [expr {round(1e3 * $vctrl_agreement)}] @LAG@ $lag_limit]
    append text "[string map $values [dict get $sources $sweep]]\n\n"
    append text "| [join $headings { | }] | CPU (s) | Result |\n"
    append text "|[string repeat {---|} [expr {[llength $headings] + 2}]]\n"
    set failed 0
    set cpu 0
    foreach result $points {
        set cells [lmap column [dict get $columns $sweep] {cell $result $column}]
        set failures [dict get $result failures]
        if {[llength $failures]} {
            incr failed
            set verdict "fails: [join $failures {; }]"
        } else {
            set verdict pass
        }
        append text "| [join $cells { | }] | [dict get $result cpu_s] | $verdict |\n"
        incr cpu [dict get $result cpu_s]
    }
    if {$sweep eq "mode"} {
        append text "\nBands visited from reset release to the end of the cold start:\n\n"
        foreach result $points {
            if {[dict exists $result bands]} {
                append text "- [dict get $result reference_mhz] MHz: [join [dict get $result bands] {, }]\n"
            }
        }
    }
    if {$sweep eq "band"} {
        append text "\nThe window levels were vwlo [format %.4f [dict get $shared vwlo]] V, vmid\
            [format %.4f [dict get $shared vmid]] V and vwhi [format %.4f [dict get $shared vwhi]] V. The\
            bandwidth from vctrl to the stage delay read:\n\n| Point | Bandwidth (MHz) |\n|---|---|\n"
        dict for {name value} $shared {
            if {[regexp {^vctrl_bw_(\d)_(\w+)_mhz$} $name -> code level]} {
                append text "| band $code at $level | [format %.1f $value] |\n"
            }
        }
    }
    append text "\n[llength $points] points, $failed failing. The run took [dict get $head cpu_total_s] CPU\
        seconds, of which the points took $cpu and the rest went to what they share.\n"
    return $text
}

proc sweep::record {sweep out target} {
    set found [glob -nocomplain -directory $out -types f spec/sweep_$sweep/*/sweep_points.txt]
    if {[llength $found] != 1} {
        error "sweep: [llength $found] points files under $out, one expected"
    }
    lassign [read_points [lindex $found 0] $sweep] head points
    set corner [dict get $head corner]
    set file [open $target w]
    puts -nonewline $file [markdown $sweep $head $points]
    close $file
    puts "sweep: wrote $target"
}

# ENTRY
proc sweep::main {argv} {
    set argv [lassign $argv entry]
    if {$entry eq "record"} {
        if {[llength $argv] != 3} {
            error "sweep: record takes a sweep, a run folder and a target file"
        }
        return [record {*}$argv]
    }
    if {[llength $argv]} {
        error "sweep: unknown arguments $argv"
    }
    set dir [file normalize [env SIGNOFF_DIR]]
    file mkdir $dir
    switch -- $entry {
        band {band_sweep}
        reference {reference_sweep}
        mode {mode_sweep}
        default {error "sweep: unknown sweep $entry"}
    }
    save $entry [file join $dir sweep_points.txt]
    dict for {name seconds} $::loop::cpu {
        puts "cpu_${name}_s = [format %.0f $seconds]"
    }
    puts "cpu_total_s = [format %.0f [spice::child_cpu]]"
    if {[print]} {
        exit 1
    }
}

if {[info script] eq $::argv0} {
    if {[catch {sweep::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
