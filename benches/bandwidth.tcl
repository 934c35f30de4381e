namespace eval ::bandwidth {
    # references of the bandwidth row
    variable frequencies {760e6 800e6 840e6}

    # The reference that CI runs at each corner, the one nearest the corner's limit in the record of make
    # bandwidth-references (doc/results/bandwidth-references.md); every reference at any other corner.
    variable corner_references {tt 760e6 ss 840e6 ff 840e6}

    # The step: this charge is taken off vctrl in one run and put onto it in the other, in a pulse of this
    # length with edges of this time. On the 1.5 to 1.7 pF of vctrl 150 fC moved the line by 42 to 113 ps at
    # the points of doc/results/bandwidth-references.md.
    variable charge 150e-15
    variable pulse 1e-9
    variable ramp 50e-12

    # The detector is enabled at the fourth reference edge, as in the loop bench's cycles, and the step
    # starts this far after a rising reference edge, settle cycles later. The answer is read over after
    # cycles. Its slow part still falls only 5 to 6 % a cycle at the end, so the tail carried on beyond
    # them must stay a small share of the whole: after 24 cycles it was 23 % at ss and 760 MHz.
    variable enable 4
    variable settle 12
    variable after 36
    variable offset 0.05

    # At ff and 840 MHz the figure read 12.86 MHz at 5 ps against 12.90 MHz at 3 ps, in two thirds of the CPU.
    variable step 5e-12

    # Both runs hold the same deck up to the step, so their errors there must agree to this.
    variable same 0.05e-12

    # limits of the bandwidth row, for the record
    variable low 8
    variable high 20
}

# The charge source on vctrl: positive charge taken off makes the line late.
proc ::bandwidth::stimulus {start charge} {
    variable pulse
    variable ramp
    set current [expr {$charge / ($pulse - $ramp)}]
    set points [list 0 0 $start 0 [expr {$start + $ramp}] $current [expr {$start + $pulse - $ramp}] $current \
        [expr {$start + $pulse}] 0]
    return "istep vctrl 0 pwl([join [lmap value $points {format %.9g $value}] { }])"
}

# Phase errors of the two runs from the detector's enable, as two lists of values with the index of the first
# reference edge after the step's start.
proc ::bandwidth::paired {late early start} {
    variable same
    set times [lmap pair $late {lindex $pair 0}]
    set first [lsearch -bisect -real $times $start]
    incr first
    if {$first < 2 || $first >= [llength $late] || [llength $early] < [llength $late]} {
        error "bandwidth: the runs hold [llength $late] and [llength $early] errors, the step lands at edge $first"
    }
    set late [::measure::error_values $late]
    set early [lrange [::measure::error_values $early] 0 [expr {[llength $late] - 1}]]
    foreach a [lrange $late 0 [expr {$first - 1}]] b [lrange $early 0 [expr {$first - 1}]] {
        if {abs($a - $b) > $same} {
            error "bandwidth: the two runs differ by [format %.3f [expr {1e12 * abs($a - $b)}]] ps before the\
                   step"
        }
    }
    return [list $late $early $first]
}

# One reference: the logic's band, the lock point on its curve, a state run there, and two runs of the whole
# transistor deck that take the charge off vctrl and put it on. Half their difference after the step is the
# loop's answer to a step of that charge with the slow drift after the enable taken out.
proc ::bandwidth::point {dir frequency} {
    variable charge
    variable enable
    variable settle
    variable after
    variable offset
    variable step
    variable table
    set megahertz [format %.0f [expr {1e-6 * $frequency}]]
    set dir [file join $dir f$megahertz]
    file mkdir $dir
    set period [expr {1.0 / $frequency}]
    set ::loop::period $period

    lassign [::loop::lock_band $dir] code vlock
    if {$vlock eq ""} {
        error "bandwidth: band $code does not reach one period at $megahertz MHz"
    }
    set levels $::loop::levels
    puts "note: $megahertz MHz, band $code, lock at [format %.4f $vlock] V, window [format %.4f [dict get $levels vwlo]]\
          to [format %.4f [dict get $levels vwhi]] V"

    set model [dict create functions "" parameters ""]
    set state [::loop::state_for $dir closed $code $vlock {} $model]
    set start [expr {$::loop::rest + ($enable + $settle + $offset) * $period}]
    set stop [expr {($enable + $settle + $after + 1) * $period}]
    set from [expr {$::loop::rest + $enable * $period}]
    set runs {}
    foreach name {late early} sign {1 -1} {
        set data [::loop::run_from $dir $name $code $vlock $state $stop $step $enable {} $model \
            [stimulus $start [expr {$sign * $charge}]]]
        lappend runs [::loop::errors $data $from]
        ::loop::save_errors [file join $dir ${name}_errors.dat] [lindex $runs end]
    }
    lassign [paired {*}$runs $start] late early first
    set before [lindex $late [expr {$first - 1}]]
    set answer [lmap a [lrange $late $first end] b [lrange $early $first end] {expr {0.5 * ($a - $b)}}]
    if {[llength $answer] < $after} {
        error "bandwidth: [llength $answer] errors after the step at $megahertz MHz, $after needed"
    }
    set peak [tcl::mathfunc::max {*}$answer]
    if {$peak <= 0} {
        error "bandwidth: taking charge off vctrl did not make the line late at $megahertz MHz"
    }
    lassign [::measure::tracking_bandwidth $answer $frequency] figure sum tail
    set late_step [expr {[tcl::mathfunc::max {*}[lrange $late $first end]] - $before}]
    set early_step [expr {[tcl::mathfunc::min {*}[lrange $early $first end]] - $before}]

    lappend table [list $megahertz $code [format %.4f $vlock] [format %.2f [expr {1e12 * $before}]] \
        [format %.1f [expr {1e12 * $late_step}]] [format %.1f [expr {1e12 * $early_step}]] \
        [format %.4g [expr {1e6 * $charge / $sum}]] [format %.4g [expr {1e-6 * $figure}]]]
    puts "closed_code = $code"
    puts "closed_vctrl = [format %.4f $vlock]"
    puts "closed_error_before_ps = [format %.2f [expr {1e12 * $before}]]"
    puts "closed_step_late_ps = [format %.1f [expr {1e12 * $late_step}]]"
    puts "closed_step_early_ps = [format %.1f [expr {1e12 * $early_step}]]"
    puts "closed_answer_ps = [join [lmap value $answer {format %.2f [expr {1e12 * $value}]}] { }]"
    if {[catch {::measure::step_fit [lrange $answer [lsearch -exact $answer $peak] end]} fit]} {
        puts "note: no one-exponential fit of the answer from its peak at $megahertz MHz: $fit"
    } else {
        puts "closed_correction_pct = [format %.3g [expr {100 * (1 - [dict get $fit a])}]]"
    }
    puts "closed_pump_ua = [format %.4g [expr {1e6 * $charge / $sum}]]"
    puts "closed_tail_share_pct = [format %.3g [expr {100 * $tail / $sum}]]"
    puts "closed_bw_mhz = [format %.4g [expr {1e-6 * $figure}]]"
}

# RECORD
# The tables of make bandwidth-references, one run folder a corner and reference, as
# doc/results/bandwidth-references.md. A point without its table or its figure is recorded as failing and
# fails the record.
proc ::bandwidth::record {runs out} {
    variable low
    variable high
    variable frequencies
    set rows {}
    set failing 0
    foreach corner {tt ss ff} {
        foreach frequency $frequencies {
            set megahertz [format %.0f [expr {1e-6 * $frequency}]]
            set path [file join $runs $corner-$megahertz spec bandwidth_references $corner bandwidth.txt]
            if {![file exists $path]} {
                lappend rows "| $corner | $megahertz | | | | | | | no run |"
                incr failing
                continue
            }
            set file [open $path]
            set line [string trim [read $file]]
            close $file
            if {[llength $line] != 8} {
                lappend rows "| $corner | $megahertz | | | | | | | no figure |"
                incr failing
                continue
            }
            lassign $line megahertz code vctrl before late early pump figure
            set result [expr {$figure >= $low && $figure <= $high ? "pass" : "fail"}]
            if {$result eq "fail"} {
                incr failing
            }
            lappend rows "| $corner | $megahertz | $code | $vctrl | $before | $late / $early | $pump | $figure | $result |"
        }
    }
    set file [open $out w]
    puts $file "# Closed-loop bandwidth over the references

Generated by benches/bandwidth.tcl from the runs of `make bandwidth-references`, which runs\
`TITDLL_REFERENCES=FREQUENCY signoff sim benches/sweeps.toml bandwidth_references --corner CORNER --out\
build/bandwidth/CORNER-MHZ -j 1` for each reference at tt, ss and ff, side by side, and then\
`tclsh benches/loop.tcl bandwidth -record build/bandwidth -out $out`. Do not edit.

Each point is the whole transistor deck with the extracted line_combiner in the band of the logic's search and\
drift tracking, started at the lock point of the band's curve. [format %.0f [expr {1e15 * $::bandwidth::charge}]] fC is taken off vctrl in one run and put onto it\
in the other, and half the difference of their phase errors is the loop's answer, whose transform gives the\
tracking transfer (doc/notes/loop-closed-bandwidth.md). The limit is $low to $high MHz.

| Corner | Reference (MHz) | Band | vctrl of lock (V) | Error before the step (ps) | Answer of each run, late / early (ps) | Charge per error (uA) | Bandwidth (MHz) | Result |
|---|---|---|---|---|---|---|---|---|
[join $rows \n]

[llength $rows] points, $failing failing."
    close $file
    if {$failing} {
        error "bandwidth: $failing of [llength $rows] points failing, recorded in $out"
    }
}

proc ::bandwidth::main {argv} {
    variable step
    variable settle
    set frequencies ""
    set runs ""
    set out ""
    foreach {key value} $argv {
        switch -- $key {
            -references {set frequencies $value}
            -step {set step [expr {$value * 1e-12}]}
            -settle {set settle $value}
            -record {set runs $value}
            -out {set out $value}
            default {error "bandwidth: unknown option $key"}
        }
    }
    if {$runs ne ""} {
        return [record $runs $out]
    }
    variable corner_references
    set corner [::loop::env SIGNOFF_CORNER]
    if {[info exists ::env(TITDLL_REFERENCES)] && $::env(TITDLL_REFERENCES) ne ""} {
        set frequencies $::env(TITDLL_REFERENCES)
    }
    if {$frequencies eq "all"} {
        set frequencies $::bandwidth::frequencies
    } elseif {$frequencies eq "" && [dict exists $corner_references $corner]} {
        set frequencies [dict get $corner_references $corner]
    } elseif {$frequencies eq ""} {
        set frequencies $::bandwidth::frequencies
    }
    set dir [::loop::env SIGNOFF_DIR]
    file mkdir $dir
    set ::loop::levels [dict create]
    variable table {}
    set failed {}
    foreach frequency $frequencies {
        if {[catch {point $dir $frequency} message]} {
            puts "note: no closed-loop bandwidth at [format %.0f [expr {1e-6 * $frequency}]] MHz: $message"
            lappend failed $frequency
        }
    }
    set file [open [file join $dir bandwidth.txt] w]
    foreach frequency $frequencies {
        set megahertz [format %.0f [expr {1e-6 * $frequency}]]
        set row [lsearch -inline -index 0 $table $megahertz]
        puts $file [expr {[llength $row] ? $row : [list $megahertz no figure]}]
    }
    close $file
    dict for {name seconds} $::loop::cpu {
        puts "cpu_${name}_s = [format %.0f $seconds]"
    }
    if {[llength $failed]} {
        error "bandwidth: [llength $failed] of [llength $frequencies] references gave no figure"
    }
}
