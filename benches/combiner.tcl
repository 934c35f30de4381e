#!/usr/bin/env tclsh

namespace eval combiner {
    variable root [pwd]
    variable benches [file dirname [file normalize [info script]]]
    variable title "combiner bench"

    # reference: 800 MHz at 50.5 % duty, 300 mV a side, common mode vcc - 0.3 V, 50 ohm source
    variable period 1.25e-9
    variable duty 0.505
    variable edge 20e-12

    # lock search on the rising-edge delay t8 - t0, the edge that the PFD compares, in the 4x deck without div8
    # and at a coarser step. The line needs about four reference cycles to settle from its balanced start, so
    # each search run reads the last two.
    variable start_code 5
    variable start_vctrl 0.65
    variable gain_guess 1.0e-9
    variable tolerance 1e-12
    variable search_run {20e-12 7.8e-9 5e-9}
    variable code_steps 4
    variable vctrl_steps 6

    # Band, vctrl (V) and line gain (s/V) that the search starts from at each corner: the lock points of the
    # runs without mismatch on the extracted line_combiner in the CI run of 697e45a, with the gain from the
    # secant of their search runs. A corner not listed starts from band 5 at 0.65 V. The search runs in full
    # from there, so a start only saves search runs.
    variable starts {tt {4 0.5470 -0.96e-9} ss {5 0.6375 -0.65e-9} ff {2 0.5977 -1.22e-9}}

    # The search deck runs at twice the time step of the 4x deck and without div8, so the 4x deck at the lock
    # point may read a few ps off. It is moved along the secant until it lands within this.
    variable lock_tolerance 3e-12
    variable lock_steps 4

    # one run a mode: time step, stop time and start of the measured window, which holds whole reference periods
    variable runs {4x {10e-12 7.9e-9 5e-9} 2x {10e-12 6.9e-9 5e-9} 1x {10e-12 6.9e-9 5e-9}}

    # 4x runs with the line off lock by the static error held by design, and how near to it they must land
    variable static_error 8e-12
    variable offset_tolerance 1.5e-12
    variable offset_steps 3

    # runs repeated at half the time step, runs of each deck, and runs that the lock search made on either
    variable step_retries 0
    variable run_counts {search 0 final 0}
    variable search_count 0

    # convergence aids, tried in turn when ngspice loses the operating point. @NODESET@ takes the end state
    # of the last good run as a nodeset and is skipped before there is one. A nodeset costs about 30 s of gmin
    # stepping, where the balanced start takes about 6 s, so it comes after the shunts that can serve alone.
    variable aids {{.option klu rshunt=1e10} {.option klu rshunt=1e9} {.option klu rshunt=1e10 @NODESET@}
        {.option klu rshunt=1e8} {.option rshunt=1e10}}

    # Each kind of deck first tries the aid that served its last run. In some samples the balanced start fails
    # in about 11 s on a NaN in the self-heating of an HBT, so the later runs go straight to the aid that served. The
    # 2x and 1x decks find no operating point from the balanced start at 1e10 (the 1x deck at no shunt of the
    # list), so they begin with the nodeset.
    variable served {search {.option klu rshunt=1e10} 4x {.option klu rshunt=1e10}
        other {.option klu rshunt=1e10 @NODESET@}}
}
source [file join $combiner::benches line.tcl]
namespace eval combiner {
    namespace import ::spice::has_subckt ::spice::env
}

# DECK
# The line comes first in every deck, so each draws the same mismatch sample for it. Its taps carry the
# combiner inside line_combiner and a converter input each, and the combiner output drives outbuf and div8.
# The search deck leaves div8 out, because its HBTs stall ngspice at the search's 20 ps step
# (doc/notes/divider-vbic-timestep.md), and the search reads only the taps, four CML levels before div8.
proc combiner::loads {kind} {
    foreach cell {line_combiner c2c_load outbuf div8} {
        if {![has_subckt $cell]} {
            error "combiner: the cell $cell is not in the netlist"
        }
    }
    set text ""
    for {set tap 0} {$tap <= 8} {incr tap} {
        append text "xconverter_$tap t${tap}p t${tap}n vcc 0 c2c_load\n"
    }
    append text "xoutbuf outp_c outn_c outp outn vcc 0 outbuf\ncloadp outp 0 150f\ncloadn outn 0 150f\n"
    if {$kind ne "search"} {
        append text "xdivider outp_c outn_c divp divn vcc 0 div8\n"
    }
    return $text
}

# Reference: each side is the common mode plus or minus 150 mV times a unit wave. The wave rests at 0 until
# 100 ps, so the operating point has every pair of the line and combiner balanced. Each HBT then starts near
# its mean temperature, and the self-heating offsets do not need tens of ns to settle.
proc combiner::reference {} {
    variable period
    variable duty
    variable edge
    set start 100e-12
    set half [expr {$edge / 2}]
    set high [expr {$duty * $period}]
    set points {}
    foreach {time value} [list 0 0 $start 0 [expr {$start + $half}] 1 [expr {$start + $high - $half}] 1 \
            [expr {$start + $high + $half}] -1 [expr {$start + $period - $half}] -1 \
            [expr {$start + $period + $half}] 1] {
        lappend points [format %.6g $time] $value
    }
    return "vcommon common 0 [expr {[env SIGNOFF_VCC] - 0.3}]
vwave wave 0 pwl($points) r=[format %.6g [expr {$start + $half}]]
erefp srcp common wave 0 0.15
erefn srcn common wave 0 -0.15
rsrcp srcp refp 50
rsrcn srcn refn 50"
}

proc combiner::deck_body {kind code vctrl mode step stop saves} {
    variable root
    set vcc [env SIGNOFF_VCC]
    set vdd [env SIGNOFF_VDD]
    lassign [line::bits $code] b0 b1 b2
    set taps [join [lmap tap {0 1 2 3 4 5 6 7 8} {string cat t${tap}p " " t${tap}n}]]
    set data [file join [env SIGNOFF_DIR] $kind.dat]
    variable title
    return "$title: $kind, band $code, vctrl $vctrl V
.include [env SIGNOFF_HEADER]
.include [env SIGNOFF_NETLIST]
.include [file join $root circuits line.sp]
@AID@
vvcc vcc 0 $vcc
vvdd vdd 0 $vdd
[reference]
vband0 band0 0 $b0
vband1 band1 0 $b1
vband2 band2 0 $b2
vctl vctrl 0 $vctrl
vibp ibp 0 $line::ibp_volts
[line::mode_sources $mode]
xline refp refn $taps vctrl band0 band1 band2 vmid vwlo vwhi ibp m0 m1 outp_c outn_c vcc vdd 0 line
[loads $kind]
.control
set num_threads=1
tran $step $stop 0 $step
meas tran level_vwlo find v(vwlo) at=1n
meas tran level_vwhi find v(vwhi) at=1n
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata $data $saves
wrnodev @STATE@
.endc
.end"
}

# MEASUREMENT
proc combiner::edges {data name direction} {
    return [measure::diff_crossings [measure::column $data time] [measure::column $data v(${name}p)] \
        [measure::column $data v(${name}n)] $direction]
}

# Line delay from each rising t0 crossing on to the next rising crossing at t2, t4, t6 and t8, so the
# pairing holds for any delay under twice the period. The samples after the start time are averaged.
proc combiner::line_delay {data from} {
    set flights [measure::flights [measure::tap_crossings $data {0 2 4 6 8} rise] $from]
    set delays [lmap flight $flights {expr {[lindex $flight 1] - [lindex $flight 0]}}]
    if {[llength $delays] < 1} {
        error "combiner: no line delay sample after [expr {$from * 1e9}] ns"
    }
    return [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
}

# LOCK SEARCH
# Secant steps on vctrl within one band, from the corner's start. When a step leaves the comparator window,
# the search moves one band the same way (a higher code gives more current and a shorter line) and starts
# again from 0.65 V. A move back into a band that the search left the other way ends it, since neither band
# reaches one period. A search that ends without a lock point fails with the error code COMBINER NO_LOCK and
# the run that came closest to one period.
# On the 4x deck the search stops within the lock tolerance, so its last run is the lock run.
proc combiner::lock {{deck search}} {
    variable start_code
    variable start_vctrl
    variable gain_guess
    variable starts
    variable tolerance
    variable lock_tolerance
    variable period
    variable code_steps
    variable vctrl_steps
    variable search_count
    set name [expr {$deck eq "4x" ? "final4x" : "search"}]
    set limit [expr {$deck eq "4x" ? $lock_tolerance : $tolerance}]
    set start [list $start_code $start_vctrl [expr {-$gain_guess}]]
    set corner [env SIGNOFF_CORNER]
    if {[dict exists $starts $corner]} {
        set start [dict get $starts $corner]
    }
    lassign $start code vctrl gain
    set closest {}
    set left {}
    for {set band_try 0} {$band_try <= $code_steps} {incr band_try} {
        if {$band_try > 0} {
            set vctrl $start_vctrl
            set gain [expr {-$gain_guess}]
        }
        set run [run $name $code $vctrl 4x]
        incr search_count
        set closest [closer $closest $run]
        set delay [dict get $run delay]
        set vwlo [dict get $run vwlo]
        set vwhi [dict get $run vwhi]
        set previous {}
        set moved 0
        for {set i 0} {$i < $vctrl_steps} {incr i} {
            if {$delay eq {}} {
                set moved 1
                break
            }
            set slope $gain
            if {$previous ne {}} {
                set slope [secant $previous [list $vctrl $delay] $gain]
            }
            if {abs($delay - $period) < $limit} {
                return [list $code $vctrl $delay $slope $run]
            }
            set next [expr {$vctrl + ($period - $delay) / $slope}]
            if {$next > $vwhi || $next < $vwlo} {
                set moved [expr {$next > $vwhi ? 1 : -1}]
                break
            }
            set previous [list $vctrl $delay]
            set vctrl $next
            set run [run $name $code $vctrl 4x]
            incr search_count
            set closest [closer $closest $run]
            set delay [dict get $run delay]
        }
        if {!$moved} {
            no_lock "band $code did not reach one period in $vctrl_steps steps" $closest
        }
        dict set left $code $moved
        incr code $moved
        if {$code < 0 || $code > 7 || [dict exists $left $code] && [dict get $left $code] == -$moved} {
            no_lock "no band reaches one period inside the window" $closest
        }
    }
    no_lock "no band found in [expr {$code_steps + 1}] tries" $closest
}

# Of two search runs, the one whose line is nearer one period. A run with no delay is never nearer.
proc combiner::closer {best run} {
    variable period
    if {[dict get $run delay] eq {}} {
        return $best
    }
    if {$best eq {} || abs([dict get $run delay] - $period) < abs([dict get $best delay] - $period)} {
        return $run
    }
    return $best
}

proc combiner::no_lock {reason closest} {
    error "combiner: $reason" "" [list COMBINER NO_LOCK $closest]
}

# FIGURES
# Each frequency is taken over whole reference periods, so the tap spacing and the reference duty drop out
# of it. The 4x duty is taken at the lock point and with the line off it by the static error that the design
# allows, since that error lands in the last output cycle of each period.
proc combiner::run {name code vctrl mode} {
    variable runs
    variable aids
    variable served
    variable step_retries
    variable search_run
    variable run_counts
    dict incr run_counts [expr {$name eq "search" ? "search" : "final"}]
    set kind [expr {$name eq "search" ? "search" : $mode eq "4x" ? "4x" : "other"}]
    set first [dict get $served $kind]
    set attempts [concat [list $first] [lsearch -all -inline -exact -not $aids $first]]
    set dir [env SIGNOFF_DIR]
    set deck [file join $dir $name.sp]
    set saves [join [lmap tap {0 1 2 3 4 5 6 7 8} {string cat "v(t${tap}p) v(t${tap}n)"}]]
    if {$name eq "search"} {
        lassign $search_run step stop from
    } else {
        lassign [dict get $runs $mode] step stop from
        set saves "v(outp) v(outn) $saves"
    }

    # A transient that stalls on a time step too small is run once more at half the step.
    if {[catch {spice::simulate $deck [deck_body $name $code $vctrl $mode $step $stop $saves] $attempts} text]} {
        set log [file rootname $deck].log
        if {![file exists $log] || ![regexp {Timestep too small} [read [set file [open $log]]][close $file]]} {
            error $text
        }
        incr step_retries
        set text [spice::simulate $deck [deck_body $name $code $vctrl $mode [expr {$step / 2}] $stop $saves] $attempts]
    }
    dict set served $kind [spice::served_aid $deck $attempts $first]
    set data [measure::read_wrdata [file join $dir $name.dat]]

    # A run in a band too slow to pass the reference finds no delay, and the search moves up a band.
    if {[catch {line_delay $data $from} delay]} {
        set delay {}
    }
    puts "note: $name run in band $code at [format %.4f $vctrl] V:\
          [expr {$delay eq {} ? "no delay" : [format "%.1f ps" [expr {1e12 * $delay}]]}]"
    return [dict create data $data mode $mode code $code vctrl $vctrl from $from stop $stop delay $delay \
        vwlo [spice::value $text level_vwlo] vwhi [spice::value $text level_vwhi]]
}

# Frequency and worst duty of the output over whole reference periods of a run's window.
proc combiner::output {result} {
    dict with result {
        set rises [measure::between [edges $data out rise] $from $stop]
        set multiple [string index $mode 0]
        set cycles [expr {(([llength $rises] - 1) / $multiple) * $multiple}]
        if {$cycles < $multiple} {
            error "combiner: [llength $rises] rising output edges in the $mode run"
        }
        set rises [lrange $rises 0 $cycles]
        set falls [measure::between [edges $data out fall] [lindex $rises 0] [lindex $rises end]]
        return [list [expr {1e-9 * [measure::frequency $rises]}] [measure::duty_worst $rises $falls]]
    }
}

# Slope of the delay over vctrl through two points {vctrl delay}, or the fallback where they give none that
# falls.
proc combiner::secant {first second fallback} {
    lassign $first vctrl delay
    lassign $second next reached
    if {$next == $vctrl} {
        return $fallback
    }
    set slope [expr {($reached - $delay) / ($next - $vctrl)}]
    return [expr {$slope < 0 ? $slope : $fallback}]
}

# The line is moved off lock along the secant, and again along the secant through the last two tries until
# it lands within the tolerance of the offset.
proc combiner::offset_run {name code vctrl delay slope target} {
    variable offset_tolerance
    variable offset_steps
    set last [list $vctrl $delay]
    for {set i 0} {$i < $offset_steps} {incr i} {
        set next [expr {[lindex $last 0] + ($target - [lindex $last 1]) / $slope}]
        set result [run $name $code $next 4x]
        set reached [measured_delay $result $name]
        if {abs($reached - $target) <= $offset_tolerance} {
            return $result
        }
        set slope [secant $last [list $next $reached] $slope]
        set last [list $next $reached]
    }
    error "combiner: $name missed [format %.1f [expr {$target * 1e12}]] ps by more than\
        [format %.1f [expr {$offset_tolerance * 1e12}]] ps in $offset_steps runs"
}

# The 4x deck at the lock point of the search, moved along the secant until it reads one period.
proc combiner::lock_run {code vctrl slope} {
    variable period
    variable lock_tolerance
    variable lock_steps
    set last {}
    for {set i 0} {$i < $lock_steps} {incr i} {
        set lock [run final4x $code $vctrl 4x]
        set delay [measured_delay $lock final4x]
        if {abs($delay - $period) <= $lock_tolerance} {
            return [list $lock $vctrl $slope]
        }
        if {$last ne {}} {
            set slope [secant $last [list $vctrl $delay] $slope]
        }
        set last [list $vctrl $delay]
        set vctrl [expr {$vctrl + ($period - $delay) / $slope}]
    }
    error "combiner: the 4x run missed one period by more than [format %.1f [expr {$lock_tolerance * 1e12}]] ps\
        in $lock_steps runs"
}

proc combiner::measured_delay {result name} {
    set delay [dict get $result delay]
    if {$delay eq {}} {
        error "combiner: $name passed no edge from t0 to t8 after [format %.2f [expr {1e9 * [dict get $result from]}]] ns"
    }
    return $delay
}

# Mean duty of each tap t0 to t8 over the whole cycles of a run's window, in percent.
proc combiner::tap_duties {result} {
    set data [dict get $result data]
    set from [dict get $result from]
    set stop [dict get $result stop]
    set duties {}
    foreach tap {0 1 2 3 4 5 6 7 8} {
        set rises [measure::between [edges $data t$tap rise] $from $stop]
        set falls [measure::between [edges $data t$tap fall] $from $stop]
        if {[llength $rises] < 2} {
            error "combiner: [llength $rises] rising edges of t$tap in the window"
        }
        set cycles [measure::duty $rises $falls]
        lappend duties [expr {100.0 * [tcl::mathop::+ {*}$cycles] / [llength $cycles]}]
    }
    return $duties
}

proc combiner::figures {} {
    variable period
    variable static_error
    file mkdir [env SIGNOFF_DIR]
    lassign [lock 4x] code vctrl delay slope lock
    set delay [dict get $lock delay]
    set result [dict create lock_code $code lock_vctrl $vctrl taps [tap_duties $lock]]

    # The long run takes the secant through the lock and short runs.
    set short [offset_run final4x_short $code $vctrl $delay $slope [expr {$period - $static_error}]]
    set slope [secant [list $vctrl $delay] [list [dict get $short vctrl] [dict get $short delay]] $slope]
    set long [offset_run final4x_long $code $vctrl $delay $slope [expr {$period + $static_error}]]
    set worst {}
    foreach {name run} [list lock $lock short $short long $long] {
        lassign [output $run] frequency duty
        if {$name eq "lock"} {
            dict set result f4x_ghz $frequency
        }
        dict set result duty_${name}_pct $duty
        dict set result delay_${name}_ps [expr {1e12 * [dict get $run delay]}]
        if {$worst eq {} || abs($duty - 50) > abs($worst - 50)} {
            set worst $duty
        }
    }
    dict set result duty_pct $worst

    # The mode frequencies are judged on the run without mismatch only, so a mismatch sample skips them.
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        return $result
    }
    lassign [output [run final2x $code $vctrl 2x]] frequency
    dict set result f2x_ghz $frequency
    lassign [output [run final1x $code $vctrl 1x]] frequency duty
    dict set result f1x_ghz $frequency
    dict set result duty_1x_pct $duty
    return $result
}

proc combiner::main {argv} {
    if {[llength $argv]} {
        error "combiner: takes no arguments"
    }

    # A sample without a lock point prints no duty_pct, so signoff counts it as a run of the row that gave
    # no value, and prints the run of the search that came closest.
    try {
        set result [figures]
        puts "lock_found = 1"
    } trap {COMBINER NO_LOCK} {message options} {
        set closest [lindex [dict get $options -errorcode] 2]
        puts "lock_found = 0"
        if {$closest eq {}} {
            puts "note: $message, and no search run passed the reference"
            set result {}
        } else {
            set delay [dict get $closest delay]
            puts "note: $message; closest: band [dict get $closest code] at [format %.4f [dict get $closest vctrl]] V,\
                line [format %.1f [expr {1e12 * $delay}]] ps"
            set result [dict create closest_code [dict get $closest code] closest_vctrl [dict get $closest vctrl] \
                closest_delay_ps [expr {1e12 * $delay}] taps [tap_duties $closest]]
        }
    }
    foreach name {duty_pct duty_lock_pct duty_short_pct duty_long_pct duty_1x_pct f1x_ghz f2x_ghz f4x_ghz
            delay_lock_ps delay_short_ps delay_long_ps lock_code lock_vctrl closest_code closest_vctrl
            closest_delay_ps} {
        if {[dict exists $result $name]} {
            puts "$name = [format %.6g [dict get $result $name]]"
        }
    }
    if {[dict exists $result taps]} {
        foreach tap {0 1 2 3 4 5 6 7 8} duty [dict get $result taps] {
            puts "tap_duty_t${tap}_pct = [format %.6g $duty]"
        }
    }
    set runs [tcl::mathop::+ {*}[dict values $combiner::run_counts]]
    puts "search_runs = $combiner::search_count"
    puts "final_runs = [expr {$runs - $combiner::search_count}]"
    puts "op_retries = $spice::retries"
    puts "step_retries = $combiner::step_retries"
}

if {[info script] eq $::argv0} {
    if {[catch {combiner::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
