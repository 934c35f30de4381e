#!/usr/bin/env tclsh

set root [pwd]
set benches [file dirname [file normalize [info script]]]
source [file join $benches measure.tcl]
source [file join $benches line.tcl]

namespace eval loop {
    variable blocks {line c2c pfd pump wincomp combiner outbuf div8 div4}
    variable period 1.25e-9
    variable duty 0.505
    variable edge 40e-12
    variable limit_ps 20.0
    variable tail_cycles 20

    # band search: trials at vmid, each read over the last periods of a short run
    variable trial_periods 14
    variable trial_read 4

    # convergence aids of the trial runs, tried in turn when ngspice loses the operating point
    variable aids {{.option rshunt=1e12} {.option rshunt=1e10} {.option rshunt=1e12 @NODESET@}
        {.option rshunt=1e10 @NODESET@} {.option rshunt=1e8}}
    variable trial_served {.option rshunt=1e12}

    # settling run: behavioural line, combiner, outbuf and dividers
    variable start_delay 1.1
    variable min_start_ps 100.0
    variable settle_step 4e-12
    variable enable_cycles 4.5
    variable rest 100e-12

    # The logic's pfd_en rises about 48 ns into the settling run, after its reset synchronisers, the reference
    # divider, a bias wait of one clk_div8 cycle and the override. The run holds at least settle_cycles after it.
    # The 0.1-period start error enters the 20 ps window after about 36 cycles at tt (doc/notes/loop-settle-length.md),
    # so the run lasts some 66 cycles past pfd_en.
    variable settle_stop 130e-9
    variable settle_cycles 50

    # state runs: supply ramp, stop and step, tried in turn. At ss a step of 0.5 ns once lost HBTs of the
    # combiner and the output buffer to a NaN in their self-heating nodes while the supplies rise.
    variable state_ramps {{0.2u 0.3u 0.5n} {0.2u 0.3u 0.1n}}

    # The output path's own ramps (ramp, stop, step), tried in turn. Its monitor converter is lost at ss with a
    # step of 0.1 ns in a 0.2 us ramp, and at ff at 0.02 ns in a 50 ns ramp and at 0.1 ns in a 1 us ramp.
    variable output_ramps {{200n 230n 0.02n} {50n 100n 0.02n}}

    # Transistor cycles from the lock point with the line 10 ps short on the lock band's curve. The whole deck's
    # line runs a few ps shorter than that curve (1 to 18 ps over the corner runs), and its static error has
    # been positive, so both add to the step. With the line set long they cancelled it at ff. The line still
    # moves over its first four reference edges from the state (2 ps into the fourth at ss, under 0.1 ps a
    # cycle after), so the detector is enabled at the fourth, three cycles before the fit starts.
    variable offset 10e-12
    variable cycles 10
    variable cycle_enable 4
    variable latency 3

    # Ten more transistor cycles start with the line a tenth of a period off the lock point on the lock band's
    # curve, on the side of the window centre, so that neither they nor the model started from the same vctrl
    # cross a comparator trip. They and the model side give the agreement.
    variable tenth 0.1
    variable tenth_step 3e-12

    # The model side fails when its first error at the cycles' vctrl is this share away from theirs.
    variable first_match 0.05

    # An edge crossing eight equal stages meets, on average, the control of half its flight before it
    # arrives, so the model's line delay lags its control by half the delay in the step.
    variable flight 0.5

    # The cycles' largest time step. At tt the deck of the CI run of 697e45a ran 250 CPU s at 3 ps against 422 s
    # at 1.5 ps, with its cycle errors within 0.02 ps, the static error at 4.312 against 4.308 ps, DJ at 6.446
    # against 6.460 ps and the correction at 8.968 against 8.999 % (doc/notes/loop-cycle-step.md).
    variable cycle_step 3e-12
    variable min_step 6e-12

    # whole transistor loop
    variable whole_stop 100e-9

    # time constants of the behavioural stage for its delay table, in ps
    variable tau_points {40 60 80 100 120 140 160 180 200 220 240 260 280 300 320 340 360 380 400 430 460}

    # CPU seconds of each run of this bench
    variable cpu {}
}

proc loop::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "loop: $name is not set"
    }
    return $::env($name)
}

proc loop::write {path text} {
    set file [open $path w]
    puts $file $text
    close $file
}

proc loop::simulate {name deck args} {
    return [spice::timed loop::cpu $name {spice::simulate $deck {*}$args}]
}

# A line deck, with the shunt and step retries of line.tcl
proc loop::simulate_line {name deck} {
    return [spice::timed loop::cpu $name {line::simulate_deck $deck}]
}

# TOP WITH BEHAVIOURAL SWAPS
# Each behavioural block is the subcircuit of the same ports with the suffix _b, so a swap only renames the
# model of the instances in the top netlist. The behavioural line takes its fitted parameters on its instance.
proc loop::read_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    regsub -all -line {\s\$(\s.*)?$} $text "" text
    return [regsub -all {\n\+} $text " "]
}

proc loop::swap_lines {text behavioural {line_parameters ""}} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^x\S+} $line]} {
            set model [lindex $line end]
            set base [regsub {_load$} $model ""]
            if {$model in $behavioural || $base in $behavioural} {
                set line "[lrange $line 0 end-1] ${model}_b"
                if {$model eq "line"} {
                    append line " $line_parameters"
                }
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# With the transistor line and a behavioural combiner, the line and its drawn block are copied under the
# names line_mixed and line_combiner_mixed with their own swaps, since the netlist already holds line_combiner.
# The netlist's block is Magic's flat extraction. Its devices and capacitors on a net of the combiner or of its
# tap load (xcomb_*, xcload8_*), or on the ports that only they reach (the mode and output pins), are the
# combiner's part, and the rest is the line's part.
proc loop::subckt_lines {path name} {
    set lines {}
    set inside 0
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s" $line]} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
            if {[regexp -nocase {^\.ends} $line]} {
                return $lines
            }
        }
    }
    error "loop: no subcircuit $name in $path"
}

# Nets of a device line: the nodes of an instance are the fields before its model, which is its last field
# without a value.
proc loop::device_nets {line} {
    set fields [regexp -all -inline {\S+} $line]
    switch -regexp -- [string tolower [lindex $fields 0]] {
        {^x} {
            set model [expr {[llength $fields] - 1}]
            while {$model > 0 && [string first = [lindex $fields $model]] >= 0} {
                incr model -1
            }
            return [lrange $fields 1 [expr {$model - 1}]]
        }
        {^[crl]} {return [lrange $fields 1 2]}
        default {return {}}
    }
}

# The combiner's instances in the block's schematic, and the nets that only they reach
proc loop::combiner_instances {} {
    set instances {}
    set others {}
    foreach line [lrange [subckt_lines [file join $::root circuits line_combiner.sp] line_combiner] 1 end-1] {
        if {![regexp {^x\S+} $line]} continue
        if {[regsub {_load$} [lindex $line end] ""] eq "combiner"} {
            lappend instances $line
        } else {
            lappend others {*}[lrange $line 1 end-1]
        }
    }
    set own {}
    foreach line $instances {
        foreach net [lrange $line 1 end-1] {
            if {$net ni $others && $net ni $own} {
                lappend own $net
            }
        }
    }
    return [list $instances $own]
}

proc loop::combiner_net {net names own} {
    set net [string tolower $net]
    if {$net in $own} {
        return 1
    }
    foreach name $names {
        if {[string match ${name}_* $net] || [string match $name.* $net]} {
            return 1
        }
    }
    return 0
}

# The netlist's block split into {line combiner}: the lines between its .subckt and .ends, and the ports.
proc loop::split_block {} {
    lassign [combiner_instances] instances own
    set names [lmap line $instances {string tolower [lindex $line 0]}]
    set block [subckt_lines [env SIGNOFF_NETLIST] line_combiner]
    set line {}
    set combiner {}
    foreach text [lrange $block 1 end-1] {
        set name [string tolower [lindex $text 0]]
        set part line
        foreach instance $names {
            if {$name eq $instance || [string match ${instance}_* $name]} {
                set part combiner
            }
        }
        foreach net [device_nets $text] {
            if {[combiner_net $net $names $own]} {
                set part combiner
            }
        }
        lappend $part $text
    }
    return [list $line $combiner [lrange [lindex $block 0] 2 end]]
}

# In a state run the combiner's output is held low (combiner_rest_b), because the behavioural combiner's steep
# switching at the balanced taps of a supply ramp stalled the ramp on the extracted line.
proc loop::mixed_block_text {behavioural {state 0}} {
    lassign [split_block] line combiner ports
    lassign [combiner_instances] instances
    set swapped [swap_lines [join $instances \n] $behavioural]
    if {$state} {
        regsub -all -line {\scombiner_b$} $swapped " combiner_rest_b" swapped
    }
    return ".subckt line_combiner_mixed $ports
[join $line \n]
$swapped
.ends line_combiner_mixed"
}

# The combiner's part alone, for the output path's state. A net that it shares with the line's part and that is
# no port is one that only a wiring capacitor reaches, and it goes to ground.
proc loop::output_block_text {} {
    lassign [split_block] line combiner ports
    lassign [combiner_instances] instances own
    set names [lmap text $instances {string tolower [lindex $text 0]}]
    set lines {}
    foreach text $combiner {
        set nets [device_nets $text]
        set fields [regexp -all -inline {\S+} $text]
        for {set i 1} {$i <= [llength $nets]} {incr i} {
            set net [lindex $fields $i]
            if {$net ni $ports && ![combiner_net $net $names $own]} {
                lset fields $i gnd
            }
        }
        lappend lines [join $fields]
    }
    return ".subckt line_combiner_output $ports
[join $lines \n]
.ends line_combiner_output"
}

proc loop::mixed_line_text {behavioural {state 0}} {
    set block [mixed_block_text $behavioural $state]
    set line [read_text [file join $::root circuits line.sp]]
    regsub -line {^(x\S+\s.*\s)line_combiner\s*$} $line {\1line_combiner_mixed} line
    regsub -line {^\.subckt\s+line\s} $line ".subckt line_mixed " line
    regsub -line {^\.ends\s+line\s*$} $line ".ends line_mixed" line
    return "$block\n$line"
}

proc loop::top_text {behavioural {line_parameters ""} {state 0}} {
    set text [swap_lines [read_text [file join $::root circuits titdll.sp]] $behavioural $line_parameters]
    if {"line" in $behavioural || ("combiner" ni $behavioural && "combiner_load" ni $behavioural)} {
        return $text
    }
    regsub -line {^(xline\s.*\s)line\s*$} $text {\1line_mixed} text
    return "[mixed_line_text $behavioural $state]\n$text"
}

# REFERENCE
# Differential reference through 50 ohm, 300 mV a side around vcc - 0.3 V, with 40 ps edges. With a rest the
# two sides sit at the common mode until then, so an operating point taken there has every pair balanced and
# each HBT near its running temperature.
proc loop::reference {rest} {
    variable period
    variable duty
    variable edge
    set vcc [env SIGNOFF_VCC]
    set half [expr {$edge / 2}]
    set high [expr {$duty * $period}]
    set points [list 0 0]
    if {$rest > 0} {
        lappend points $rest 0
    }
    foreach {time value} [list $half 1 [expr {$high - $half}] 1 [expr {$high + $half}] -1 \
            [expr {$period - $half}] -1 [expr {$period + $half}] 1] {
        lappend points [format %.6g [expr {$rest + $time}]] $value
    }
    return "vcommon common 0 [expr {$vcc - 0.3}]
vwave wave 0 pwl($points) r=[format %.6g [expr {$rest + $half}]]
erefp srcp common wave 0 0.15
erefn srcn common wave 0 -0.15
rsrcp srcp refp 50
rsrcn srcn refn 50"
}

# BAND SEARCH
# The trials hold every node at the end of a supply ramp of the line (band 4, vctrl 0.6 V) for their operating
# point, which the line with its loads does not find at ff from scratch. Each trial is a short run of the
# transistor line at the loop's own reference (50.5 % duty, 40 ps edges) with vctrl held at vmid as the
# sequencer holds it. vctrl starts at vdd and falls to vmid after four periods, because a slow band started
# from rest at low vctrl may not pass the reference.
proc loop::trial_body {dir code} {
    variable period
    variable trial_periods
    set vdd [env SIGNOFF_VDD]
    set start [expr {4 * $period}]
    set settle [expr {5 * $period}]
    set control "0\nbctl vctrl 0 v=v(vmid) + ($vdd - v(vmid)) * min(1, max(0, ($settle - time) / [expr {$settle - $start}]))"
    set text [line::head "loop bench: band search trial, band $code at vmid" $code $control]
    set text [regsub -line {^vctl vctrl 0 0$} $text ""]
    set step [expr {$period / 50}]
    set stop [expr {$trial_periods * $period}]
    variable search_state
    set ic ""
    foreach {node value} $search_state {
        if {$node ni {band0 band1 band2}} {
            append ic ".ic v($node)=$value\n"
        }
    }
    return "$text
$ic
@AID@
.control
set num_threads=1
option klu
tran $step $stop 0 $step
meas tran level_vmid avg v(vmid) from=[expr {$stop - 4 * $period}] to=$stop
meas tran level_vwlo avg v(vwlo) from=[expr {$stop - 4 * $period}] to=$stop
meas tran level_vwhi avg v(vwhi) from=[expr {$stop - 4 * $period}] to=$stop
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata [file join $dir trial$code.dat] v(t0p) v(t0n) v(t2p) v(t2n) v(t4p) v(t4n) v(t6p) v(t6n) v(t8p) v(t8n)
wrnodev @STATE@
.endc
.end"
}

# Rising-edge delay from t0 to t8, chained through t2, t4 and t6 so that a line of up to two periods pairs
# the right edges, averaged over the t0 edges after a time.
proc loop::line_delay {data from} {
    set flights [measure::flights [measure::tap_crossings $data {0 2 4 6 8} rise] $from]
    set delays [lmap flight $flights {expr {[lindex $flight 1] - [lindex $flight 0]}}]
    if {[llength $delays] < 2} {
        error "loop: the line passed [llength $delays] edges to t8 after [format %.3g $from] s"
    }
    return [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
}

# Each trial first tries the aid that served the last one. Without the combiner's nodes in the line state, the
# first trial at tt lost its operating point in about 60 s at 1 Tohm and every trial was served at 10 Gohm.
proc loop::trial {dir code} {
    variable period
    variable trial_periods
    variable trial_read
    variable levels
    variable aids
    variable trial_served
    set attempts [concat [list $trial_served] [lsearch -all -inline -exact -not $aids $trial_served]]
    set deck [file join $dir trial$code.sp]
    set text [simulate search $deck [trial_body $dir $code] $attempts]
    set trial_served [spice::served_aid $deck $attempts $trial_served]
    foreach name {vmid vwlo vwhi} {
        dict set levels $name [spice::value $text level_$name]
    }
    set data [measure::read_wrdata [file join $dir trial$code.dat]]
    return [line_delay $data [expr {($trial_periods - $trial_read - 2) * $period}]]
}

# The logic's search: three-bit successive approximation from the top bit. The early/late flop reads too fast
# when the delay at vmid is below one period, and the bit is then cleared, so the search keeps the fastest band
# that is still slower than one period at vmid.
proc loop::search {dir} {
    variable period
    variable search_state
    if {![info exists search_state]} {
        set reference $line::reference
        set line::reference ""
        simulate_line search [line_state_deck $dir 4 0.6 search_state]
        set line::reference $reference
        line_state_only [file join $dir search_state.ic] [output_state $dir]
        set search_state [read_state [file join $dir search_state.ic]]
    }
    set delays [dict create]
    set code 0
    foreach bit {4 2 1} {
        set trial [expr {$code | $bit}]
        dict set delays $trial [trial $dir $trial]
        set fast [expr {[dict get $delays $trial] < $period}]
        puts "search_trial = $trial delay_ps [format %.1f [expr {1e12 * [dict get $delays $trial]}]]\
              [expr {$fast ? "too fast" : "too slow"}]"
        if {!$fast} {
            set code $trial
        }
    }
    if {![dict exists $delays $code]} {
        dict set delays $code [trial $dir $code]
    }
    dict for {trial delay} $delays {
        puts "search_delay_$trial = [format %.1f [expr {1e12 * $delay}]] ps at vmid"
    }
    return $code
}

# Drift tracking after the search: while the lock point of the band lies beyond a window edge, the comparator
# trips there and the logic steps the band one code towards the centre, a higher code being a shorter line.
# A band that does not reach one period pins vctrl at the rail that shortens or lengthens its line.
proc loop::drift_band {dir code} {
    variable period
    variable levels
    set left {}
    for {set step 0} {$step < 8} {incr step} {
        measure_band $dir $code
        set volts [vctrl_for $code $period]
        if {$volts eq ""} {
            set move [expr {[rise_delay $code [env SIGNOFF_VDD]] > $period ? 1 : -1}]
        } elseif {$volts > [dict get $levels vwhi]} {
            set move 1
        } elseif {$volts < [dict get $levels vwlo]} {
            set move -1
        } else {
            puts "drift_steps = $step"
            return $code
        }
        dict set left $code $move
        incr code $move
        if {$code < 0 || $code > 7 || ([dict exists $left $code] && [dict get $left $code] == -$move)} {
            error "loop: no band holds one period inside the comparator window after $step drift steps"
        }
    }
    error "loop: drift tracking did not settle in eight band steps"
}

# LOCK BAND CURVE
# The lock band is ramped as in the line bench, with the operating point held at the search's line state as
# the trials hold it. A slow band may stop passing the reference near vctrl = 0 at ss, below any point that the loop visits, so the curves start above the last gap under vmid and are held
# flat below it. A gap above vmid fails.
proc loop::measure_band {dir code} {
    variable levels
    variable search_state
    set deck [line::ramp_deck $dir $code]
    set file [open $deck]
    set text [read $file]
    close $file
    set ic ""
    foreach {node value} $search_state {
        if {$node ni {band0 band1 band2}} {
            append ic ".ic v($node)=$value\n"
        }
    }
    write $deck [string map [list "\n.control\n" "\n$ic.control\n"] $text]
    simulate_line characterisation $deck
    set data [measure::read_wrdata [file join $dir ramp$code.dat]]
    set vdd [env SIGNOFF_VDD]
    set widest [expr {1.5 * $vdd / $line::ramp_periods}]
    set four {}
    set floor 0.0
    foreach direction {rise fall} {
        foreach half [line::samples $data $direction $code] name {up down} {
            set what "band $code, $direction edges, $name ramp"
            if {[llength $half] < 12 || [lindex $half end 0] != $vdd} {
                error "loop: $what does not reach vdd"
            }
            set previous [lindex $half 0 0]
            if {$previous > $widest} {
                set floor [expr {max($floor, $previous)}]
            }
            foreach point [lrange $half 1 end] {
                set volts [lindex $point 0]
                if {$volts - $previous > $widest} {
                    if {$volts > [dict get $levels vmid]} {
                        error "loop: $what has no delay point between [format %.3f $previous] and\
                               [format %.3f $volts] V"
                    }
                    set floor [expr {max($floor, $volts)}]
                }
                set previous $volts
            }
            lappend four $half
        }
    }
    if {$floor > 0} {
        puts "note: band $code stops passing the reference below [format %.3f $floor] V, and its curve is held\
              flat there"
        set four [lmap half $four {
            set kept [lmap point $half {expr {[lindex $point 0] >= $floor ? $point : [continue]}}]
            linsert $kept 0 [list 0.0 [lindex $kept 0 1]]
        }]
    }
    dict set line::curves $code $four
    dict set line::shifts $code [list [line::lag {*}[lrange $four 0 1]] [line::lag {*}[lrange $four 2 3]]]
}

# Rising edges only, as the detector compares them: the mean of the up and down ramps after the lag shift.
proc loop::rise_delay {code volts} {
    set curves [dict get $line::curves $code]
    set shift [lindex [dict get $line::shifts $code] 0]
    lassign $curves up down
    return [expr {0.5 * ([line::interpolate $up [line::clamp [expr {$volts + $shift}]]] +
                         [line::interpolate $down [line::clamp [expr {$volts - $shift}]]])}]
}

# vctrl at which the band gives the rising delay, or "" where it does not reach it. The delay falls as vctrl
# rises.
proc loop::vctrl_for {code target} {
    set low 0.0
    set high [env SIGNOFF_VDD]
    if {$target > [rise_delay $code $low] || $target < [rise_delay $code $high]} {
        return ""
    }
    for {set i 0} {$i < 40} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[rise_delay $code $middle] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# STEADY DELAY FOR THE MODEL
# The lock band's ramp sweeps vctrl rail to rail in 13 periods, and towards the window edge it reads shorter
# than the same line held still (1375 against 1401 ps at 0.44 V at tt), because part of the line's delay
# follows vctrl over several periods. The model's card therefore takes the steady delay: one run of the line
# deck holds vctrl at each of a few points over the range of the cycles from a tenth of a period, and the
# delay of each point is the mean over the last flights of its hold.
namespace eval loop {
    variable held_count 5
    variable held_periods 12
    variable held_read 4
    variable held_margin 0.04
}

proc loop::held_points {low high} {
    variable held_count
    variable held_margin
    set low [expr {$low - $held_margin}]
    set high [expr {$high + $held_margin}]
    set points {}
    for {set i 0} {$i < $held_count} {incr i} {
        lappend points [expr {$low + ($high - $low) * $i / ($held_count - 1)}]
    }
    return $points
}

proc loop::held_deck {dir code points} {
    variable period
    variable held_periods
    variable search_state
    set hold [expr {$held_periods * $period}]
    set pwl [list 0 [lindex $points 0]]
    for {set k 1} {$k < [llength $points]} {incr k} {
        lappend pwl [format %.6g [expr {$k * $hold}]] [lindex $points [expr {$k - 1}]] \
            [format %.6g [expr {$k * $hold + 50e-12}]] [lindex $points $k]
    }
    set reference $line::reference
    set line::reference [reference 0]
    set text [line::head "loop bench: lock band held at [llength $points] vctrl points, band $code" $code "pwl($pwl)"]
    set line::reference $reference
    set ic ""
    foreach {node value} $search_state {
        if {$node ni {band0 band1 band2}} {
            append ic ".ic v($node)=$value\n"
        }
    }
    set step [expr {$period / 50}]
    set deck [file join $dir held.sp]
    write $deck "$text
$ic.control
set num_threads=1
option klu
option rshunt=1e12
tran $step [format %.6g [expr {[llength $points] * $hold}]] 0 $step
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata [file join $dir held.dat] v(t0p) v(t0n) v(t2p) v(t2n) v(t4p) v(t4n) v(t6p) v(t6n) v(t8p) v(t8n)
.endc
.end"
    return $deck
}

# {vctrl delay} of each point, from the flights that start and end inside its hold
proc loop::held_delays {data points} {
    variable period
    variable held_periods
    variable held_read
    set hold [expr {$held_periods * $period}]
    set flights [measure::flights [measure::tap_crossings $data {0 2 4 6 8} rise] 0]
    set result {}
    set k 0
    foreach volts $points {
        set end [expr {($k + 1) * $hold}]
        set delays {}
        foreach flight $flights {
            lassign $flight first last
            if {$first > $end - ($held_read + 1.5) * $period && $last < $end} {
                lappend delays [expr {$last - $first}]
            }
        }
        if {[llength $delays] < $held_read} {
            error "loop: the line held at [format %.4f $volts] V passed [llength $delays] whole flights at the end of\
                   its hold, $held_read needed"
        }
        set delays [lrange $delays end-[expr {$held_read - 1}] end]
        lappend result [list $volts [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]]
        incr k
    }
    return $result
}

proc loop::held_run {dir code low high} {
    set points [held_points $low $high]
    simulate_line held [held_deck $dir $code $points]
    set result [held_delays [measure::read_wrdata [file join $dir held.dat]] $points]
    set text [lmap pair $result {
        lassign $pair volts delay
        format "%.1f ps at %.3f V" [expr {1e12 * $delay}] $volts
    }]
    puts "note: the lock band held still reads [join $text {, }]"
    return $result
}

# BIAS OF THE LOCK BAND
# The line with its loads, the lock band and vctrl at a start value starts from supplies ramped up from 0 in
# 1 us, with the reference at rest at its common mode, so every pair ends balanced and each HBT near its
# running temperature. Its end state starts the transistor decks, and it is the node set of the bias run
# (a ramp of 0.2 us left a state from which the bias run at ss found no operating point at any shunt,
# doc/notes/loop-cycle-step.md).
# The combiner is behavioural in the ramp, because its HBTs near zero bias put a NaN in the solution while the
# supplies rise (doc/notes/line_combiner-bench-decks.md). Its nodes, the output load's and the output's are
# left out of the state. The search's trials and, on the line view, the bias run take those of the output path's
# own run in their place; on the whole block the bias run solves them in its own operating point, because at ss
# it found none from a node set that held them. The ramp runs at 0.125 ns steps and takes the line decks'
# retries: at 0.5 and 0.25 ns it stopped on a time step too small in an HBT of the line bias (xbias.xqr) at
# about 1.14 us, after the supplies had settled, in five of the six state ramps of the CI run of b6eb1c0, and
# each stopped try cost 30 to 60 CPU s before the halved step served.
variable loop::state_omits {xdut.xlc.xcomb.* xdut.xlc.xcload8.* xoutbuf.* combp combn outp outn}

proc loop::line_state_deck {dir code vctrl name} {
    set vcc [env SIGNOFF_VCC]
    set vdd [env SIGNOFF_VDD]
    set common [expr {$vcc - 0.3}]
    set text [line::head "loop bench: line state from a supply ramp, band $code, vctrl $vctrl V" $code \
        "pwl(0 0 1u $vctrl)"]
    set ramps [dict create "vvcc vcc 0 $vcc" "vvcc vcc 0 pwl(0 0 1u $vcc)" "vvdd vdd 0 $vdd" "vvdd vdd 0 pwl(0 0 1u $vdd)"]
    set text [string map $ramps $text]
    regsub -line {^vrefp srcp 0 .*$} $text "vrefp srcp 0 pwl(0 0 1u $common)" text
    regsub -line {^vrefn srcn 0 .*$} $text "vrefn srcn 0 pwl(0 0 1u $common)" text
    foreach bit {0 1 2} volts [line::bits $code] {
        regsub -line "^vband$bit band$bit 0 .*\$" $text "vband$bit band$bit 0 pwl(0 0 1u $volts)" text
    }
    regsub -line {^vibp ibp 0 .*$} $text "vibp ibp 0 pwl(0 0 1u $line::ibp_volts)" text
    if {![regsub -line {^(xdut\s.*\s)line$} $text {\1line_mixed} text]} {
        error "loop: the line state deck places no line"
    }
    set mixed [file join $dir $name.line.sp]
    write $mixed [mixed_line_text combiner 1]
    regsub -line {^(\.include \S+line\.sp)$} $text "\\1\n.include [file join $::root benches behavioural.sp]\n.include $mixed" \
        text
    set deck [file join $dir $name.sp]
    write $deck "$text
.control
set num_threads=1
option klu
option rshunt=1e12
tran 1.25e-10 1.3e-6 0 1.25e-10
meas tran state_vsw avg v(xdut.xbias.vsw) from=1.2u to=1.3u
wrnodev [file join $dir $name.ic]
.endc
.end"
    return $deck
}

proc loop::line_state_only {path {output {}}} {
    variable state_omits
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    set kept {}
    foreach line $lines {
        if {[regexp {^\.ic\s+v\(([^)]+)\)} $line -> node]} {
            set omitted 0
            foreach pattern $state_omits {
                if {[string match $pattern $node]} {
                    set omitted 1
                    break
                }
            }
            if {$omitted} continue
        }
        lappend kept $line
    }
    lappend kept [line_deck_output $output]
    write $path [join $kept \n]
}

# The operating point from that node set, the pump bias ibp over vctrl and the bandwidth from vctrl to the load
# gates at vmid. ibp and the bandwidth go to the behavioural line.
# The line state lacks the internal and thermal nodes of the combiner's input pairs, muxes and their resistors,
# and with those left to Newton the operating points of bands 5, 6 and 7 at ss failed at every shunt on a NaN in
# an HBT's self-heating node. A short transient of the bias deck's own circuit, whose operating point holds every node
# of the state (.ic), therefore runs first here, and its end state is the node set (doc/notes/loop-bands.md).
proc loop::bias_deck {dir code vctrl name state} {
    set vdd [env SIGNOFF_VDD]
    set vcc [env SIGNOFF_VCC]
    set text [line::head "loop bench: line bias, band $code, vctrl $vctrl V" $code "dc $vctrl ac 1"]
    regsub -line {^vrefp srcp 0 .*$} $text "vrefp srcp 0 [expr {$vcc - 0.3}]" text
    regsub -line {^vrefn srcn 0 .*$} $text "vrefn srcn 0 [expr {$vcc - 0.3}]" text

    set settle [file join $dir $name.settle.sp]
    set settled [file join $dir $name.settle.ic]
    file delete $settled
    regsub {^[^\n]*} $text "loop bench: line bias settling from the line state, band $code, vctrl $vctrl V" body
    write $settle "$body
.include $state
.control
set num_threads=1
option klu
option rshunt=1e12
tran 1e-10 2e-08 0 1e-10
wrnodev $settled
.endc
.end"
    simulate_line bias $settle
    set nodeset [file join $dir $name.nodeset]
    spice::keep_state $settled $nodeset
    set deck [file join $dir $name.sp]
    write $deck "$text
.include $nodeset
.control
set num_threads=1
option klu
option rshunt=1e12
op
let level_vmid = v(vmid)
print level_vmid
set level_vmid = \$&level_vmid
dc vctl 0 $vdd 0.05
let ibp = -i(vibp)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata [file join $dir $name.dat] ibp
alter vctl dc = \$level_vmid
ac dec 20 1e6 3e9
let gain = mag(v(xdut.vpg))
let low = gain\[0\]
meas ac bw_vmid when gain=low*0.70711 fall=1
.endc
.end"
    return $deck
}

# BEHAVIOURAL LINE FIT
# The stage of line_b is a first-order section behind a tanh limiter, and its delay at the loop's reference is
# a monotonic function of its time constant. One behavioural run with a line at each of the time constants in
# tau_points gives that function, which is inverted at each point of the lock band's rising-delay curve.
proc loop::calibration_deck {dir swing} {
    variable tau_points
    variable period
    set vdd [env SIGNOFF_VDD]
    set vcc [env SIGNOFF_VCC]
    set lines ""
    set saves {}
    foreach tau $tau_points {
        set taps [join [lmap tap {0 1 2 3 4 5 6 7 8} {string cat t${tap}p_$tau " " t${tap}n_$tau}]]
        append lines "xline_$tau refp refn $taps vctrl 0 0 0 vmid_$tau vwlo_$tau vwhi_$tau ibp_$tau 0 0 combp_$tau\
            combn_$tau vcc vdd 0 line_b fit_code=0 vsw=[format %.4f $swing] tau_scale=[expr {$tau * 1e-12 / 1e-10}] pole=1e12\n"
        append lines "vibp_$tau ibp_$tau 0 0.7\n"
        foreach tap {0 2 4 6 8} {
            lappend saves v(t${tap}p_$tau) v(t${tap}n_$tau)
        }
    }
    set deck [file join $dir calibration.sp]
    write $deck "loop bench: behavioural line delay against its time constant
.include [file join $::root benches behavioural.sp]
.func line_tau(v) {1e-10}
.func line_ibp(v) {0}
vvcc vcc 0 $vcc
vvdd vdd 0 $vdd
vctl vctrl 0 0.6
[reference 0]
$lines
.control
set num_threads=1
tran 2p [expr {12 * $period}] 0 2p
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata [file join $dir calibration.dat] $saves
.endc
.end"
    return $deck
}

proc loop::rename {data suffix} {
    set renamed [dict create time [dict get $data time]]
    foreach tap {0 2 4 6 8} {
        foreach side {p n} {
            dict set renamed v(t$tap$side) [measure::column $data v(t$tap${side}_$suffix)]
        }
    }
    return $renamed
}

proc loop::fit_line {dir code swing} {
    variable tau_points
    variable period
    variable start_delay
    simulate fit [calibration_deck $dir $swing]
    set data [measure::read_wrdata [file join $dir calibration.dat]]

    # A section this slow against the period stops passing the reference, so the table ends at the first time
    # constant whose line fails or no longer gets longer.
    set table {}
    foreach tau $tau_points {
        if {[catch {line_delay [rename $data $tau] [expr {6 * $period}]} delay]} break
        if {[llength $table] && $delay <= [lindex $table end 0]} break
        lappend table [list $delay [expr {$tau * 1e-12}]]
    }
    set shortest [lindex $table 0 0]
    set longest [lindex $table end 0]
    if {[llength $table] < 4 || $shortest > 0.8 * $period || $longest < $start_delay * $period} {
        error "loop: the behavioural line covers [format %.0f [expr {1e12 * $shortest}]] to\
               [format %.0f [expr {1e12 * $longest}]] ps, short of the loop's range"
    }

    # time constant at each vctrl point of the lock band, held at the end of the table beyond it
    set vdd [env SIGNOFF_VDD]
    set points {}
    set held {}
    for {set i 0} {$i <= 24} {incr i} {
        set volts [expr {$vdd * $i / 24.0}]
        set delay [rise_delay $code $volts]
        if {$delay > $longest || $delay < $shortest} {
            lappend held [format %.2f $volts]
            set delay [expr {min($longest, max($shortest, $delay))}]
        }
        lappend points [format %.4f $volts] [format %.5g [line::interpolate $table $delay]]
    }
    if {[llength $held]} {
        puts "note: the behavioural line holds its time constant at the end of its range at vctrl $held V"
    }
    return $points
}

# ibp at a vctrl, from a table of loop::ibp_table
proc loop::ibp_at {table volts} {
    set curve {}
    foreach {point current} $table {
        if {![string is double -strict $point] || !($current > 0)} {
            error "loop: the pump bias table holds {$point $current}"
        }
        lappend curve [list $point $current]
    }
    if {[llength $curve] < 2} {
        error "loop: [llength $curve] points in the pump bias table, two or more needed"
    }
    if {[catch {line::interpolate $curve $volts} current]} {
        error "loop: no pump bias at $volts V: $current"
    }
    return $current
}

# Pump bias current of the lock band over vctrl, from the dc sweep of the bias run.
proc loop::ibp_table {dir name} {
    set data [measure::read_wrdata [file join $dir $name.dat]]
    set points {}
    foreach volts [measure::column $data v-sweep] current [measure::column $data ibp] {
        lappend points [format %.4f $volts] [format %.5g $current]
    }
    return $points
}

# DECKS OF THE LOOP
proc loop::probes {} {
    return {v(xdut.t0p) v(xdut.t0n) v(xdut.t8p) v(xdut.t8n) v(outp) v(outn) v(vctrl) i(vvcc) i(vvdd)}
}

proc loop::instance {} {
    return "xdut refp refn outp outn band0 band1 band2 m0 m1 hold en rst_n refclk el harm wa wb tlo thi mon_clk vctrl
+ vcc vdd 0 titdll_analog
cloadp outp 0 150f
cloadn outn 0 150f
clogic1 refclk 0 5f
clogic2 el 0 5f
clogic3 harm 0 5f
clogic4 wa 0 5f
clogic5 wb 0 5f
clogic6 tlo 0 5f
clogic7 thi 0 5f
clogic8 mon_clk 0 5f"
}

# Netlist lines of a deck: the top with its behavioural blocks, and the fitted line's functions. The tap loads
# only load the line, so with the behavioural line, whose taps are ideal sources, they go behavioural too.
proc loop::netlist {dir name behavioural model {state 0}} {
    set swapped $behavioural
    if {"line" in $behavioural} {
        lappend swapped c2c_load combiner_load
    }
    write [file join $dir $name.top.sp] [top_text $swapped [dict get $model parameters] $state]
    set text ".include [env SIGNOFF_HEADER]\n.include [env SIGNOFF_NETLIST]\n"
    if {"line" ni $behavioural} {
        append text ".include [file join $::root circuits line.sp]\n"
    }
    if {[llength $behavioural]} {
        append text ".include [file join $::root benches behavioural.sp]\n[dict get $model functions]\n"
    }
    append text ".include [file join $dir $name.top.sp]"
    return $text
}

# State run: the supplies, the band and the mode ramp up from 0 with uic, with the reference at rest at its
# common mode, the detector disabled and vctrl pulled to its preset through 1 kohm from a bench source. The
# end state holds every node at rest and each HBT near its running temperature, and starts the loop runs.
proc loop::state_deck {dir name code vctrl behavioural model ramp} {
    set vdd [env SIGNOFF_VDD]
    set vcc [env SIGNOFF_VCC]
    set common [expr {$vcc - 0.3}]
    lassign [line::bits $code] b0 b1 b2
    lassign $ramp ramp stop step
    set deck [file join $dir $name.sp]
    write $deck "loop bench: $name, supply ramp, band $code, vctrl $vctrl V
[netlist $dir $name $behavioural $model 1]
vvcc vcc 0 pwl(0 0 $ramp $vcc)
vvdd vdd 0 pwl(0 0 $ramp $vdd)
vrefp srcp 0 pwl(0 0 $ramp $common)
vrefn srcn 0 pwl(0 0 $ramp $common)
rsrcp srcp refp 50
rsrcn srcn refn 50
vband0 band0 0 pwl(0 0 $ramp $b0)
vband1 band1 0 pwl(0 0 $ramp $b1)
vband2 band2 0 pwl(0 0 $ramp $b2)
vm0 m0 0 0
vm1 m1 0 pwl(0 0 $ramp $vdd)
vhold hold 0 0
ven en 0 0
vrst rst_n 0 pwl(0 0 $ramp $vdd)
vforce force 0 pwl(0 0 $ramp $vctrl)
rforce force vctrl 1k
[instance]
.control
set num_threads=1
option klu
option rshunt=1e12
tran $step $stop 0 $step uic
wrnodev [file join $dir $name.ic]
.endc
.end"
    return $deck
}

# Node voltages of a state run as {node value ...}, without the bench's forcing node and vctrl.
proc loop::read_state {path} {
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    set state {}
    foreach line $lines {
        if {![regexp {^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)} $line -> node value]} continue
        if {$node in {force srcp srcn vctrl}} continue
        lappend state $node $value
    }
    if {[llength $state] < 40} {
        error "loop: the state run left [expr {[llength $state] / 2}] nodes in $path"
    }
    return $state
}

# Loop run: full supplies, with every node held at the state run's end for the operating point, so that it
# only solves the HBTs' internal nodes, and vctrl at its preset. uic from that state fails at the first time
# point, because the internal nodes of each HBT then start at 0 V, and node sets alone do not converge at ss. The reference rests for
# 100 ps as it did in the state run and then runs. Band and enable come from sources as the sequencer drives
# them: band fixed after the search, hold low, the detector enabled a few reference cycles after the start.
proc loop::run_deck {dir name code vctrl state stop step enable behavioural model {stimulus ""}} {
    variable period
    variable rest
    set vdd [env SIGNOFF_VDD]
    set vcc [env SIGNOFF_VCC]
    set ic ""
    foreach {node value} $state {
        append ic ".ic v($node)=$value\n"
    }
    set netlist [netlist $dir $name $behavioural $model]
    set probes [probes]
    if {$enable eq "logic"} {
        append netlist "\n.include [file join $::root model logic.sp]"
        set control [logic_lines $code $vctrl]
        lappend probes v(en) v(hold) v(lock)
    } else {
        lassign [line::bits $code] b0 b1 b2
        set on [expr {$rest + $enable * $period}]
        set control "vband0 band0 0 $b0
vband1 band1 0 $b1
vband2 band2 0 $b2
vm0 m0 0 0
vm1 m1 0 $vdd
vhold hold 0 0
ven en 0 pwl(0 0 [format %.6g $on] 0 [format %.6g [expr {$on + 50e-12}]] $vdd)
vrst rst_n 0 $vdd"
    }
    set deck [file join $dir $name.sp]
    write $deck "loop bench: $name, band $code, vctrl preset $vctrl V
$netlist
vvcc vcc 0 $vcc
vvdd vdd 0 $vdd
[reference $rest]
$control
[instance]
$stimulus
$ic.ic v(vctrl)=$vctrl
.control
set num_threads=1
option klu
option rshunt=1e12
tran 1p $stop 0 $step
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata [file join $dir $name.dat] $probes
.endc
.end"
    return $deck
}

# LOGIC IN THE SETTLING RUN
# The settling run starts from preset voltages with its bias already settled, so the logic is built with a
# bias wait of one clk_div8 cycle rather than 1 us. Verilator builds it into the run folder, where d_cosim
# of model/logic.sp loads it.
proc loop::logic_library {dir} {
    variable cpu
    set sources [lsort [glob -nocomplain [file join $::root rtl *.sv]]]
    if {![llength $sources]} {
        error "loop: no logic in rtl/"
    }
    set before [spice::child_cpu]
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice vlnggen -- -Wno-fatal -GBIAS_CYCLES=1 --top-module titdll_logic_vector \
        [file join $::root model titdll_logic_vector.v] {*}$sources > vlnggen.log 2>@1} message]
    cd $here
    dict set cpu logic_build [expr {[spice::child_cpu] - $before}]
    if {$failed || ![file exists [file join $dir titdll_logic_vector.so]]} {
        error "loop: the logic did not build (see [file join $dir vlnggen.log]): $message"
    }
}

# The logic drives band, hold and the detector enable. Its reset falls and rises within the reference's rest,
# and the band override (register 1, bit 7 and the code in bits 6 to 4) is written at every clk_div8 edge from
# then on. A bench switch holds vctrl at its preset until pfd_en rises, because the pump's hold follower would
# pull it to vmid while the sequencer waits.
# The analog blocks keep rst_n and the 4x mode from sources, as in the state run. With the logic's reset pulse
# and its mode, which is 0 until the reset, on them, ngspice lost an HBT of the monitor converter at ss.
proc loop::logic_lines {code vctrl} {
    set vdd [env SIGNOFF_VDD]
    set data [expr {0x80 | ($code << 4)}]
    set lines "vrst rst_n 0 $vdd
vlogic_reset logic_reset 0 pwl(0 $vdd 20p $vdd 30p 0 70p 0 80p $vdd)
vm0 m0 0 0
vm1 m1 0 $vdd
vwe we 0 $vdd\n"
    foreach bit {0 1 2 3} {
        append lines "vaddr$bit addr$bit 0 [expr {$bit == 0 ? $vdd : 0}]\n"
    }
    for {set bit 0} {$bit < 8} {incr bit} {
        append lines "vdata$bit data$bit 0 [expr {($data >> $bit) & 1 ? $vdd : 0}]\n"
    }
    append lines "xlogic refclk logic_reset clk_div8 el harm wa wb tlo thi mon_clk addr0 addr1 addr2 addr3
+ data0 data1 data2 data3 data4 data5 data6 data7 we
+ rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 lock band0 band1 band2 logic_mode0 logic_mode1 hold en
+ vdd 0 titdll_logic
vpreset preset 0 $vctrl
spreset preset vctrl 0 en preset_switch
.model preset_switch sw(vt=-0.6 vh=0.05 ron=10 roff=1e12)"
    return $lines
}

# Time at which the logic's pfd_en rises, from the settling run's own data.
proc loop::logic_enable {data} {
    set rises [measure::crossings [dict get $data time] [dict get $data v(en)] [expr {0.5 * [env SIGNOFF_VDD]}] rise]
    if {![llength $rises]} {
        error "loop: the logic's pfd_en never rose in the settling run"
    }
    return [lindex $rises 0]
}

# OUTPUT PATH STATE
# With the reference at rest the line and so the combiner, the output buffer and div8 rest balanced, and in the
# supply ramp of the whole deck ngspice loses them (a NaN in the self-heating node of an HBT of the buffer or
# of the monitor converter at ss), while a balanced CML divider also oscillates by itself. The state runs of a
# transistor deck therefore take those blocks behavioural, and the output path (the combiner's part of the
# extracted block, outbuf, div8, the monitor converter and div4) gets its own state from a ramp with every tap
# held high. Its HBTs then start away from their running temperatures, which they reach with the thermal time
# constant of a one-emitter npn13G2, about 5 ns. With the taps held, no node of the output path depends on the
# band or vctrl, so one output run serves every deck of the bench.
variable loop::output_models {combiner combiner_load outbuf div8 div4}
variable loop::output_nets {combp combn d8p d8n mon}
variable loop::output_state {}

# Lines of a subcircuit of a file: the instances of the output models and the capacitors on the output nets.
proc loop::block_lines {path subckt} {
    variable output_models
    variable output_nets
    set lines {}
    set inside 0
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$subckt\\s" $line]} {
            set inside 1
            continue
        }
        if {!$inside} continue
        if {[regexp -nocase {^\.ends} $line]} break
        if {[regexp {^x(\S+)} $line -> name]} {
            if {[lindex $line end] in $output_models || $name eq "convmon"} {
                lappend lines $line
            }
        } elseif {[regexp {^c\S+\s+(\S+)\s} $line -> net] && $net in $output_nets} {
            lappend lines $line
        }
    }
    return $lines
}

# The combiner's part of the block sits in the line under the same instance names (xline, xlc) as in the whole
# deck, so its nodes come out with the names that they have there.
proc loop::output_lines {} {
    set taps [join [lmap tap {0 1 2 3 4 5 6 7 8} {string cat t${tap}p " " t${tap}n}]]
    set top [block_lines [file join $::root circuits titdll.sp] titdll_analog]
    set line [block_lines [file join $::root circuits line.sp] line]
    return "[output_block_text]
.subckt output_line $taps m0 m1 combp combn vcc gnd
xlc gnd gnd $taps gnd gnd m0 m1 combp combn vcc gnd line_combiner_output
[join $line \n]
.ends output_line
[join $top \n]
xline $taps m0 m1 combp combn vcc gnd output_line"
}

# Node names of the output path in the whole deck, as prefixes
proc loop::output_prefixes {} {
    set prefixes {}
    foreach line [block_lines [file join $::root circuits titdll.sp] titdll_analog] {
        if {[regexp {^(x\S+)} $line -> name]} {
            lappend prefixes xdut.$name.
        }
    }
    foreach line [lindex [combiner_instances] 0] {
        lappend prefixes xdut.xline.xlc.[lindex $line 0]_ xdut.xline.xlc.[lindex $line 0].
    }
    return $prefixes
}

proc loop::output_deck {dir name ramp} {
    lassign $ramp ramp stop step
    set vdd [env SIGNOFF_VDD]
    set vcc [env SIGNOFF_VCC]
    set taps {}
    set sources ""
    for {set tap 0} {$tap <= 8} {incr tap} {
        lappend taps t${tap}p t${tap}n
        append sources "vt${tap}p t${tap}p 0 pwl(0 0 $ramp $vcc)\nvt${tap}n t${tap}n 0 pwl(0 0 $ramp [expr {$vcc - 0.3}])\n"
    }
    set lines [output_lines]
    regexp {^(.*\.ends output_line\n)(.*)$} $lines -> subckts body
    set deck [file join $dir $name.sp]
    write $deck "loop bench: $name, output path from a supply ramp
.include [env SIGNOFF_HEADER]
.include [env SIGNOFF_NETLIST]
$subckts.subckt output_state $taps m0 m1 outp outn mon_clk rst_n vcc vdd gnd
$body
.ends output_state
vvcc vcc 0 pwl(0 0 $ramp $vcc)
vvdd vdd 0 pwl(0 0 $ramp $vdd)
vm0 m0 0 0
vm1 m1 0 pwl(0 0 $ramp $vdd)
vrst rst_n 0 pwl(0 0 $ramp $vdd)
$sources
xdut $taps m0 m1 outp outn mon_clk rst_n vcc vdd 0 output_state
cloadp outp 0 150f
cloadn outn 0 150f
cmon mon_clk 0 5f
.control
set num_threads=1
option klu
option rshunt=1e12
tran $step $stop 0 $step uic
wrnodev [file join $dir $name.ic]
.endc
.end"
    return $deck
}

# The output path's state, from its own run the first time that a deck of the bench asks for it.
proc loop::output_state {dir} {
    variable output_state
    variable output_ramps
    if {[llength $output_state]} {
        return $output_state
    }
    foreach ramp $output_ramps {
        set failed [catch {simulate output [output_deck $dir output $ramp]} message]
        if {!$failed} break
        puts "note: the output path's ramp [join $ramp /] failed: [lindex [split $message \n] 0]"
    }
    if {$failed} {
        error "loop: no state of the output path: $message"
    }
    set prefixes [output_prefixes]
    foreach {node value} [read_state [file join $dir output.ic]] {
        if {[output_node $node $prefixes]} {
            lappend output_state $node $value
        }
    }
    return $output_state
}

# The output path's nodes replace those of the behavioural blocks in the state run.
proc loop::output_node {node prefixes} {
    variable output_nets
    set parts [split $node .]
    if {[lindex $parts 0] ne "xdut" || [llength $parts] < 2} {
        return [expr {$node in {outp outn mon_clk}}]
    }
    if {[llength $parts] == 2} {
        return [expr {[lindex $parts 1] in $output_nets}]
    }
    foreach prefix $prefixes {
        if {[string match $prefix* $node]} {
            return 1
        }
    }
    return 0
}

proc loop::with_output {state output} {
    set prefixes [output_prefixes]
    set merged {}
    foreach {node value} $state {
        if {![output_node $node $prefixes]} {
            lappend merged $node $value
        }
    }
    foreach {node value} $output {
        if {[output_node $node $prefixes]} {
            lappend merged $node $value
        }
    }
    return $merged
}

# The output path's state under the names of a line deck, where the line is xdut and drives outbuf (xoutbuf)
# alone, as .ic lines.
proc loop::line_deck_output {output} {
    set lines {}
    foreach {node value} $output {
        if {[regsub {^xdut\.xline\.} $node xdut. node] ||
            [regsub {^xdut\.(comb[pn])$} $node {\1} node] ||
            [regsub {^xdut\.xout\.} $node xoutbuf. node] || $node in {outp outn}} {
            lappend lines ".ic v($node)=$value"
        }
    }
    return [join $lines \n]
}

# A state run, then loop runs from its end; the enable and the stop count from the end of the rest.
proc loop::state_for {dir name code vctrl behavioural model} {
    set output [expr {"div8" ni $behavioural}]
    if {$output} {
        lappend behavioural combiner outbuf div8 div4
    }
    variable state_ramps
    foreach ramp $state_ramps {
        set failed [catch {simulate ${name}_state [state_deck $dir ${name}_state $code $vctrl $behavioural $model \
            $ramp]} message]
        if {!$failed} break
        puts "note: the state ramp [join $ramp /] of $name failed: [lindex [split $message \n] 0]"
    }
    if {$failed} {
        error "loop: no state for $name: $message"
    }
    set state [read_state [file join $dir ${name}_state.ic]]
    if {$output} {
        set state [with_output $state [output_state $dir]]
    }
    return $state
}

proc loop::run_from {dir name code vctrl state stop step enable behavioural model {stimulus ""}} {
    variable rest
    simulate $name [run_deck $dir $name $code $vctrl $state [expr {$rest + $stop}] $step $enable $behavioural \
        $model $stimulus]
    return [measure::read_wrdata [file join $dir $name.dat]]
}

proc loop::run {dir name code vctrl stop step enable behavioural model} {
    set state [state_for $dir $name $code $vctrl $behavioural $model]
    return [run_from $dir $name $code $vctrl $state $stop $step $enable $behavioural $model]
}

# FIGURES
proc loop::power {time current volts from to} {
    set energy 0.0
    set start ""
    set end ""
    for {set i 1} {$i < [llength $time]} {incr i} {
        set t0 [lindex $time [expr {$i - 1}]]
        set t1 [lindex $time $i]
        if {$t0 < $from || $t1 > $to} continue
        if {$start eq ""} {set start $t0}
        set end $t1
        set i0 [lindex $current [expr {$i - 1}]]
        set i1 [lindex $current $i]
        set energy [expr {$energy - 0.5 * ($i0 + $i1) * ($t1 - $t0) * $volts}]
    }
    if {$start eq "" || $end <= $start} {
        error "loop: no samples for the power window"
    }
    return [expr {$energy / ($end - $start)}]
}

# Phase errors (feedback t8 against reference t0, rising crossings) of the reference edges after a time.
proc loop::errors {data from} {
    if {[catch {measure::tap_errors $data $from xdut.} errors]} {
        error "loop: $errors"
    }
    return $errors
}

proc loop::save_errors {path errors} {
    set file [open $path w]
    foreach pair $errors {
        puts $file [join $pair " "]
    }
    close $file
}

# Settling figures: the first error after enable, the cycles at the end inside the limit, the mean of the last
# cycles.
proc loop::settling {data stop enable} {
    variable period
    variable limit_ps
    variable tail_cycles
    set errors [errors $data [expr {$enable * $period}]]
    set values [lmap pair $errors {lindex $pair 1}]
    set lock [measure::settle $values [expr {$limit_ps * 1e-12}]]
    set tail [expr {min($tail_cycles, [llength $values])}]
    set static [measure::static_error $values $tail]
    return [dict create lock_cycles $lock start_error_ps [expr {abs([lindex $values 0]) * 1e12}] \
        tail_error_ps [expr {$static * 1e12}] vctrl_end [lindex [dict get $data v(vctrl)] end] errors $errors]
}

# The fit over the cycles after enable gives e_s, e_0 and a.
# The detector's correction reaches the compared feedback edge only two to three reference cycles later,
# because the edges already in the line and the replica amplifier's pole delay it, so the geometric fit starts
# at the cycle of that latency. Where the error has already settled by then and no fit contracts, it starts
# one cycle earlier, down to the first.
proc loop::step {data enable count} {
    variable period
    return [fit_errors [errors $data [expr {$enable * $period}]] $count]
}

proc loop::fit_errors {errors count} {
    variable latency
    set errors [lrange $errors 0 $count]
    if {[llength $errors] < $count + 1} {
        error "loop: [llength $errors] phase errors after enable, [expr {$count + 1}] needed"
    }
    for {set start $latency} {$start >= 0} {incr start -1} {
        if {![catch {measure::step_fit [lrange $errors $start end]} fit]} {
            dict set fit errors $errors
            dict set fit latency $start
            return $fit
        }
    }
    error "loop: no fit of the phase errors from cycle $latency down to 0: $fit"
}

# A step that does not land leaves the fit nothing to read, so it fails the bench.
proc loop::check_step {landed latency} {
    variable min_step
    if {abs($landed) < 1e12 * $min_step} {
        error "loop: the transistor cycles start [format %.2f $landed] ps from their fitted static error at cycle\
               $latency, under [format %.0f [expr {1e12 * $min_step}]] ps, so their fit reads no correction"
    }
}

# 4x output edges over the ten cycles. The window starts half a 4x period before the mean output phase, so an
# edge never sits on its boundary.
proc loop::output_edges {data} {
    set time [dict get $data time]
    return [measure::diff_crossings $time [dict get $data v(outp)] [dict get $data v(outn)] rise]
}

proc loop::edge_window {edges start count} {
    variable period
    set quarter [expr {$period / 4}]
    set sine 0.0
    set cosine 0.0
    foreach t [measure::between $edges $start [expr {$start + $count * $period}]] {
        set angle [expr {2 * acos(-1) * ($t - $start) / $quarter}]
        set sine [expr {$sine + sin($angle)}]
        set cosine [expr {$cosine + cos($angle)}]
    }
    if {$sine == 0.0 && $cosine == 0.0} {
        error "loop: no 4x output edge in the window"
    }
    set phase [expr {atan2($sine, $cosine) / (2 * acos(-1)) * $quarter}]
    set from [expr {$start + $phase - $quarter / 2}]
    if {$from < $start} {
        set from [expr {$from + $quarter}]
    }
    return [list $from [expr {$from + $count * $period}]]
}

proc loop::cycle_figures {data fit} {
    variable cycles
    variable period
    set errors [dict get $fit errors]
    set first [lindex $errors 0 0]
    lassign [edge_window [output_edges $data] $first $cycles] from to
    set edges [measure::between [output_edges $data] $from $to]
    set values [lmap pair $errors {lindex $pair 1}]
    set start [expr {[dict exists $fit latency] ? [dict get $fit latency] : 0}]
    lassign [lrange $values $start end] e0 e1
    set a [dict get $fit a]
    set watts [expr {[power [dict get $data time] [dict get $data i(vvcc)] [env SIGNOFF_VCC] $from $to] +
                     [power [dict get $data time] [dict get $data i(vvdd)] [env SIGNOFF_VDD] $from $to]}]
    set result [dict create count_4x_edges [llength $edges] power_mw [expr {1e3 * $watts}] \
        e0_ps [expr {1e12 * $e0}] e1_ps [expr {1e12 * $e1}] fit_start $start]
    if {$a eq "linear"} {
        dict set result dj_pp_ps [expr {1e12 * [measure::dj_detrended $edges linear]}]
        return $result
    }
    set es [dict get $fit e_s]
    set trend [expr {$a > 0 && $a < 1 ? pow($a, 0.25) : "linear"}]
    return [dict merge $result [dict create correction_sign [expr {($e1 - $e0) * ($e0 - $es) < 0 ? 1 : 0}] \
        static_error_ps [expr {abs($es) * 1e12}] correction_pct [expr {100 * (1 - $a)}] \
        dj_pp_ps [expr {1e12 * [measure::dj_detrended $edges $trend]}] es_ps [expr {1e12 * $es}] a $a \
        fit_rms_ps [expr {1e12 * [dict get $fit rms]}]]]
}

# LOCK BAND
# The logic's search and drift tracking at the loop's reference, and the lock point on the band's curve, or ""
# where the band does not reach one period.
proc loop::lock_band {dir} {
    variable period
    set line::fixed_period $period
    set line::reference [reference 0]
    set line::curves [dict create]
    set line::shifts [dict create]

    set code [search $dir]
    puts "search_code = $code"
    set code [drift_band $dir $code]
    puts "lock_code = $code"
    set line::reference ""
    return [list $code [vctrl_for $code $period]]
}

# PREPARATION
# Band search, the lock band's curve at the loop's reference, the start points and their check, the bias run
# and the behavioural line fitted to the transistor line.
proc loop::prepare {dir} {
    variable period
    variable start_delay
    variable min_start_ps
    variable offset
    lassign [lock_band $dir] code vlock
    set vstart [vctrl_for $code [expr {$start_delay * $period}]]
    set voffset [vctrl_for $code [expr {$period - $offset}]]
    if {$vlock eq ""} {
        error "loop: band $code does not reach one period at the loop's reference"
    }
    if {$voffset eq ""} {
        error "loop: band $code does not reach [format %.0f [expr {1e12 * $offset}]] ps under one period"
    }
    if {$vstart eq ""} {
        error "loop: band $code does not reach $start_delay periods, so the loop cannot start 0.1 period off"
    }
    set expected [expr {1e12 * ([rise_delay $code $vstart] - $period)}]
    puts "lock_vctrl = [format %.4f $vlock]"
    puts "start_vctrl = [format %.4f $vstart]"
    puts "offset_vctrl = [format %.4f $voffset]"
    puts "start_error_expected_ps = [format %.1f $expected]"
    if {$expected < $min_start_ps} {
        error "loop: the line curve puts the start error at [format %.1f $expected] ps, under $min_start_ps ps"
    }
    variable levels
    foreach name {vmid vwlo vwhi} {
        puts "$name = [format %.4f [dict get $levels $name]]"
    }
    if {$vlock < [dict get $levels vwlo] || $vlock > [dict get $levels vwhi]} {
        puts "note: the lock point of band $code lies outside the comparator window"
    }
    set vtenth [tenth_vctrl $code $vlock $levels]
    puts "tenth_vctrl = [format %.4f $vtenth]"
    puts "tenth_expected_ps = [format %.1f [expr {1e12 * ([rise_delay $code $vtenth] - $period)}]]"

    set text [simulate_line line_state [line_state_deck $dir $code $voffset line_state]]
    set swing [expr {[env SIGNOFF_VCC] - [spice::value $text state_vsw]}]
    if {$swing < 0.1} {
        error "loop: the swing reference did not start in the supply ramp of the line state run"
    }
    # On the line view the bias deck takes the combiner's input pairs and muxes from the output path's state
    # too: without them its operating point at tt failed at 1 Tohm after 144 CPU s and was found at 10 Gohm
    # (doc/notes/line_combiner-line-view.md).
    # Even so it failed at 1 Tohm at ss after 100 CPU s and was found at 10 Gohm, where a node's shunt carries
    # at most 0.25 nA, so it starts there.
    line_state_only [file join $dir line_state.ic] [expr {$line::view_whole ? {} : [output_state $dir]}]
    set served $line::shunt_served
    set line::shunt_served [expr {max($served, [lsearch -exact $line::shunts 1e10])}]
    set text [simulate_line bias [bias_deck $dir $code $voffset bias [file join $dir line_state.ic]]]
    set line::shunt_served $served
    set pole [spice::value $text bw_vmid]
    set tau [fit_line $dir $code $swing]
    set ibp [ibp_table $dir bias]
    set functions ".func line_tau(v) {pwl(v, [join $tau {, }])}\n.func line_ibp(v) {pwl(v, [join $ibp {, }])}"
    set parameters "fit_code=$code vsw=[format %.4f $swing] pole=[format %.4g $pole] vmid_level=[format %.4f [dict get $levels vmid]]\
        vwlo_level=[format %.4f [dict get $levels vwlo]] vwhi_level=[format %.4f [dict get $levels vwhi]]"
    puts "line_pole_mhz = [format %.1f [expr {1e-6 * $pole}]]"
    puts "line_swing_mv = [format %.1f [expr {1e3 * $swing}]]"
    return [dict create code $code vlock $vlock vstart $vstart voffset $voffset vtenth $vtenth \
        model [dict create functions $functions parameters $parameters]]
}

# vctrl of the cycles from a tenth of a period: the line long when the lock point lies above vmid, where the
# centre is slower, and short below it. Neither these cycles nor the model side carry the logic, so a start on
# a comparator threshold steps no band; the margin to the nearer threshold is printed, negative outside.
proc loop::tenth_vctrl {code vlock levels} {
    variable period
    variable tenth
    set long [expr {$vlock > [dict get $levels vmid]}]
    set target [expr {$period * (1 + ($long ? $tenth : -$tenth))}]
    set volts [vctrl_for $code $target]
    if {$volts eq ""} {
        error "loop: band $code does not reach [format %.0f [expr {1e12 * $target}]] ps for the cycles from a\
               tenth of a period"
    }
    set margin [expr {min($volts - [dict get $levels vwlo], [dict get $levels vwhi] - $volts)}]
    puts "note: the cycles from a tenth of a period start with the line [expr {$long ? "long" : "short"}]"
    puts "tenth_margin_mv = [format %.1f [expr {1e3 * $margin}]]"
    if {$margin < 0} {
        puts "note: that start lies [format %.1f [expr {-1e3 * $margin}]] mV beyond a comparator threshold"
    }
    return $volts
}

# ENTRIES
# loop: the split of the specification for a loop run over 30 minutes a corner. The settling run (behavioural
# line, combiner, outbuf and dividers; transistor converters, detector, pump and comparator) gives lock and
# the start error. Ten reference cycles of the whole transistor deck from the lock point with the line 10 ps
# short give the count, the sign of the correction, the static error, DJ and power. Ten more from the line a
# tenth of a period off, and the model started from the same vctrl, give the agreement.
proc loop::two_runs {dir} {
    variable period
    variable rest
    variable settle_stop
    variable settle_step
    variable settle_cycles
    variable cycles
    variable cycle_enable
    variable cycle_step
    variable tenth_step
    variable offset
    set point [prepare $dir]
    set code [dict get $point code]
    set model [dict get $point model]
    set behavioural {line combiner outbuf div8 div4}

    # settling run
    logic_library $dir
    set data [run $dir settle $code [dict get $point vstart] $settle_stop $settle_step logic $behavioural $model]
    set enabled [logic_enable $data]
    set settle [settling $data $settle_stop [expr {$enabled / $period}]]
    save_errors [file join $dir settle_errors.dat] [dict get $settle errors]
    if {[llength [dict get $settle errors]] < $settle_cycles} {
        error "loop: the settling run holds [llength [dict get $settle errors]] reference cycles after the logic's\
               enable, under $settle_cycles"
    }
    puts "note: lock_cycles and start_error_ps come from the settling run (behavioural line fitted to the\
          transistor line, behavioural combiner, outbuf and dividers; transistor c2c, pfd, pump and wincomp;\
          the logic in d_cosim with the band override) and count from the logic's pfd_en"
    puts "logic_enable_ns = [format %.2f [expr {1e9 * $enabled}]]"
    foreach name {lock_cycles start_error_ps tail_error_ps vctrl_end} {
        puts "$name = [format %.4g [dict get $settle $name]]"
    }
    puts "logic_lock_end = [expr {[lindex [dict get $data v(lock)] end] > 0.5 * [env SIGNOFF_VDD]}]"
    if {[catch {contraction [lrange [dict get $settle errors] 0 $cycles]} a]} {
        puts "note: the settling run's first cycles give no correction a cycle: $a"
    } else {
        puts "settle_correction_pct = [format %.4g [expr {100 * (1 - $a)}]]"
    }

    # ten transistor cycles
    set enable [expr {$cycle_enable + $rest / $period}]
    set stop [expr {($cycle_enable + $cycles + 0.5) * $period}]
    set errors [cycles $dir cycles $code [dict get $point voffset] $stop $cycle_step $model]
    puts "note: count_4x_edges, correction_sign, static_error_ps, correction_pct, dj_pp_ps and power_mw come from\
          $cycles reference cycles of the whole transistor deck from the lock point with the line\
          [format %.0f [expr {1e12 * $offset}]] ps short on the lock band's curve"
    set data [measure::read_wrdata [file join $dir cycles.dat]]
    set fit [step $data $enable $cycles]
    set result [cycle_figures $data $fit]
    set landed [expr {[dict get $result e0_ps] - [dict get $result es_ps]}]
    puts "step_ps = [format %.4g $landed]"
    check_step $landed [dict get $fit latency]
    foreach name {count_4x_edges correction_sign static_error_ps correction_pct dj_pp_ps power_mw e0_ps e1_ps
                  es_ps a fit_rms_ps fit_start} {
        puts "$name = [format %.4g [dict get $result $name]]"
    }

    # ten transistor cycles from a tenth of a period, and the model from the same vctrl
    set errors [cycles $dir tenth $code [dict get $point vtenth] $stop $tenth_step $model]
    puts "note: the tenth_ figures and step_agreement_pct come from $cycles reference cycles of the whole\
          transistor deck with the line a tenth of a period off on the lock band's curve, and the model_ figures\
          from the behavioural model of bench model (Verilog-A line card fitted on the lock band held at the\
          loop's reference with its delay half a flight behind vctrl, XSPICE detector, pump and comparator with\
          the pump's gain from a transistor pump run at the step's start, no logic) from the same vctrl"
    puts "tenth_start_ps = [format %.2f [expr {1e12 * [lindex $errors 0 1]}]]"
    set modelled [model_side $dir $point $errors]
    set agreement [agreement $errors $modelled]
    puts "tenth_correction_pct = [format %.4g [dict get $agreement transistor_pct]]"
    puts "model_correction_pct = [format %.4g [dict get $agreement model_pct]]"
    puts "step_agreement_pct = [format %.4g [dict get $agreement correction_pct]]"
    puts "step_sequence_difference_pct = [format %.4g [dict get $agreement sequence_pct]]"
}

# A state run and cycles of the whole transistor deck from vctrl, with their errors from the first reference
# edge at the detector's enable on.
proc loop::cycles {dir name code vctrl stop step model} {
    variable period
    variable rest
    variable cycles
    variable cycle_enable
    set state [state_for $dir $name $code $vctrl {} $model]
    set data [run_from $dir $name $code $vctrl $state $stop $step $cycle_enable {} $model]
    set errors [lrange [errors $data [expr {($cycle_enable + $rest / $period) * $period}]] 0 $cycles]
    save_errors [file join $dir ${name}_errors.dat] $errors
    set label [expr {$name eq "cycles" ? "cycle" : "${name}_cycle"}]
    puts "${label}_errors_ps = [join [lmap pair $errors {format %.2f [expr {1e12 * [lindex $pair 1]}]}] { }]"
    return $errors
}

# From a tenth of a period neither side settles geometrically, since the loop gain changes with vctrl over
# the step, so the correction a cycle is the mean contraction of the error from the cycle of the loop's
# latency to the last, a = (e_N / e_L)^(1 / (N - L)). The static error of a few ps is left out against a step
# of over 100 ps.
proc loop::contraction {errors} {
    variable latency
    set values [measure::error_values $errors]
    set last [expr {[llength $values] - 1}]
    if {$last <= $latency} {
        error "loop: [llength $values] phase errors, more than [expr {$latency + 1}] needed for a contraction"
    }
    set ratio [expr {[lindex $values end] / [lindex $values $latency]}]
    if {!($ratio > 0 && $ratio < 1)} {
        error "loop: the error goes from [format %.2f [expr {1e12 * [lindex $values $latency]}]] to\
               [format %.2f [expr {1e12 * [lindex $values end]}]] ps, which is no correction"
    }
    return [expr {pow($ratio, 1.0 / ($last - $latency))}]
}

# The two sides compared: the correction a cycle, 1 - a, of the model against that of the transistor cycles,
# and the largest difference of the two error sequences, cycle by cycle, against the transistor cycles' first
# error.
proc loop::agreement {transistor model} {
    set ours [measure::error_values $transistor]
    set theirs [measure::error_values $model]
    if {[llength $ours] != [llength $theirs]} {
        error "loop: [llength $ours] transistor errors against [llength $theirs] of the model"
    }
    set first [lindex $ours 0]
    if {$first == 0} {
        error "loop: the transistor cycles start at zero error"
    }
    set a [contraction $ours]
    set b [contraction $theirs]
    set largest 0.0
    foreach e $ours m $theirs {
        set largest [expr {max($largest, abs($m - $e))}]
    }
    return [dict create transistor_pct [expr {100 * (1 - $a)}] model_pct [expr {100 * (1 - $b)}] \
        correction_pct [expr {100 * abs($a - $b) / (1 - $a)}] sequence_pct [expr {100 * $largest / abs($first)}]]
}

# The model's first error at the transistor cycles' vctrl must lie within first_match of theirs, so that both
# sides answer the same step from the same point.
proc loop::check_first {transistor model} {
    variable first_match
    set difference [expr {abs($model - $transistor) / abs($transistor)}]
    if {$difference > $first_match} {
        error "loop: at one vctrl the model starts at [format %.2f [expr {1e12 * $model}]] ps and the transistor\
               cycles at [format %.2f [expr {1e12 * $transistor}]] ps, [format %.1f [expr {100 * $difference}]] %\
               apart, over [format %.0f [expr {100 * $first_match}]] %"
    }
    return [expr {100 * $difference}]
}

# The behavioural model of bench model (Verilog-A line card of the lock band at the corner's temperature,
# XSPICE detector, pump and comparator, band from sources and no logic, so no drift tracking), from the
# transistor cycles' vctrl. The card is fitted on the lock band held at the loop's reference with the loop's
# tap loads. The transistor deck's enable rises at a rising reference edge and is retimed at the next falling
# edge, so the model's rises a quarter period before that rising edge, and both detectors compare first at
# the edge after it. The pump gain comes from a run of the transistor detector and pump at the step's start
# (vctrl, the lock band's ibp there from the bias run, a tenth of a period of error on the side of the start)
# over as many compares as the cycles hold.
proc loop::model_side {dir point transistor} {
    variable cpu
    variable period
    variable cycles
    variable cycle_enable
    variable tenth
    variable flight
    variable levels
    source [file join $::benches model.tcl]
    set code [dict get $point code]
    set volts [dict get $point vtenth]
    set enable [expr {($cycle_enable - 0.25) * $period}]
    set stop [expr {($cycle_enable + $cycles + 0.5) * $period}]
    set lock [dict get $point vlock]
    set points [held_run $dir $code [expr {min($volts, $lock)}] [expr {max($volts, $lock)}]]
    set ibias [ibp_at [ibp_table $dir bias] $volts]
    set error [expr {($lock > [dict get $levels vmid] ? 1 : -1) * $tenth * $period}]
    puts "model_ibias_ua = [format %.2f [expr {1e6 * $ibias}]]"
    set before [spice::child_cpu]
    set errors [lrange [model::step_response [file join $dir model_step] $code $volts $enable $stop "" $points \
        [list $ibias $error $cycles] $flight] 0 $cycles]
    dict set cpu model_step [expr {[spice::child_cpu] - $before}]
    puts "model_pump_gain = [format %.4f [dict get $model::figures pump_gain]]"
    save_errors [file join $dir model_errors.dat] $errors
    puts "model_vctrl = [format %.4f $volts]"
    puts "model_start_ps = [format %.2f [expr {1e12 * [lindex $errors 0 1]}]]"
    puts "model_errors_ps = [join [lmap pair $errors {format %.2f [expr {1e12 * [lindex $pair 1]}]}] { }]"
    set difference [check_first [lindex $transistor 0 1] [lindex $errors 0 1]]
    puts "model_start_difference_pct = [format %.3g $difference]"
    return $errors
}

# whole: the whole transistor loop settling from the start error, a long run kept out of CI.
proc loop::whole {dir stop behavioural} {
    variable period
    variable rest
    variable enable_cycles
    variable tail_cycles
    set point [prepare $dir]
    set data [run $dir whole [dict get $point code] [dict get $point vstart] $stop 1.5e-12 $enable_cycles \
        $behavioural [dict get $point model]]
    set result [settling $data $stop [expr {$enable_cycles + $rest / $period}]]
    save_errors [file join $dir whole_errors.dat] [dict get $result errors]
    set end [expr {$rest + $stop}]
    set from [expr {$end - $tail_cycles * $period}]
    set edges [measure::between [output_edges $data] $from $end]
    puts "note: every figure comes from the whole loop run over [format %.0f [expr {$stop * 1e9}]] ns\
          [expr {[llength $behavioural] ? "with $behavioural behavioural" : "on transistors"}]"
    foreach name {lock_cycles start_error_ps tail_error_ps vctrl_end} {
        puts "$name = [format %.4g [dict get $result $name]]"
    }
    puts "static_error_ps = [format %.4g [expr {abs([dict get $result tail_error_ps])}]]"
    puts "dj_pp_ps = [format %.4g [expr {1e12 * [measure::dj_pp $edges]}]]"
    set watts [expr {[power [dict get $data time] [dict get $data i(vvcc)] [env SIGNOFF_VCC] $from $end] +
                     [power [dict get $data time] [dict get $data i(vvdd)] [env SIGNOFF_VDD] $from $end]}]
    puts "power_mw = [format %.4g [expr {1e3 * $watts}]]"
}

proc loop::main {argv} {
    variable cpu
    variable whole_stop
    # blocks kept behavioural, for the closure runs of make loop-closure
    set behavioural {}
    if {[info exists ::env(TITDLL_BEHAVIOURAL)]} {
        set behavioural $::env(TITDLL_BEHAVIOURAL)
    }
    set stop $whole_stop
    set entry loop
    if {[llength $argv] % 2} {
        set argv [lassign $argv entry]
    }
    if {$entry eq "loop" && [info exists ::env(TITDLL_LOOP)] && $::env(TITDLL_LOOP) ne ""} {
        set entry $::env(TITDLL_LOOP)
    }
    switch -- $entry {
        loop - whole {}
        fit - model - bandwidth {
            set path [file join $::benches $entry.tcl]
            if {![file exists $path]} {
                error "loop: entry $entry is not built yet"
            }
            source $path
            return [${entry}::main $argv]
        }
        default {error "loop: unknown entry $entry"}
    }
    foreach {key value} $argv {
        switch -- $key {
            -behavioural {set behavioural $value}
            -stop {set stop [expr {$value * 1e-9}]}
            default {error "loop: unknown option $key"}
        }
    }
    # A closure run prints its figures as closure_NAME, so that no row is ever judged on behavioural blocks.
    if {[llength $behavioural] && ![info exists ::env(TITDLL_CLOSURE_RUN)]} {
        set ::env(TITDLL_CLOSURE_RUN) 1
        set ::env(TITDLL_BEHAVIOURAL) $behavioural
        set channel [open |[list [info nameofexecutable] [file join $::benches loop.tcl] whole \
            -stop [expr {$stop * 1e9}] 2>@1]]
        while {[gets $channel line] >= 0} {
            if {[regexp {^\w+ = } $line]} {
                set line closure_$line
            }
            puts $line
        }
        close $channel
        return
    }
    set dir [env SIGNOFF_DIR]
    file mkdir $dir
    variable levels [dict create]
    if {$entry eq "whole" || [llength $behavioural]} {
        whole $dir $stop $behavioural
    } else {
        two_runs $dir
    }
    dict for {name seconds} $cpu {
        puts "cpu_${name}_s = [format %.0f $seconds]"
    }
}

if {[info script] eq $::argv0} {
    if {[catch {loop::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
