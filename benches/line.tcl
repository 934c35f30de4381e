#!/usr/bin/env tclsh

namespace eval line {
    variable root [pwd]
    variable benches [file dirname [file normalize [info script]]]

    # reference and ramp
    variable period 1.25e-9
    variable exponent 0.65
    variable edge 20e-12
    variable ramp_periods 13
    variable ibp_volts 0.7

    # band and vctrl of the bandwidth runs; over all 24 points the lowest was band 0 at vwlo at every corner
    variable bandwidth_points {0 vwlo 0 vmid 0 vwhi 3 vmid 7 vwlo 7 vmid 7 vwhi}

    # bands that characterize measures; the loop bench narrows it to the bands near lock
    variable codes {0 1 2 3 4 5 6 7}

    # shunts to ground of the decks' nodes, tried in turn when ngspice finds no operating point, and halvings
    # of the time step after a transient stalls
    variable shunts {1e12 1e10 1e9}
    variable shunt_served 0
    variable step_halvings 2

    # reference period of every band, and reference source lines, when set (the loop bench runs its lock band
    # at the loop's own reference)
    variable fixed_period ""
    variable reference ""

    # results of this run, filled by characterize
    variable curves {}
    variable shifts {}
    variable floors {}
    variable levels {}
    variable bandwidths {}
    variable startup {}
}
source [file join $line::benches measure.tcl]
source [file join $line::benches spice.tcl]
namespace eval line {
    namespace import ::spice::env ::spice::simulate ::spice::subckts
}

# LOADS
# The taps carry the combiner inside line_combiner (its line view on the extraction) and one converter input
# each; on the schematic block the combiner output drives outbuf. div8, its other load, is left out, because
# its HBTs stall ngspice at the 25 to 33 ps steps of these decks (doc/notes/divider-vbic-timestep.md) and four
# CML levels lie between it and the taps.
proc line::loads {} {
    set netlist [subckts [env SIGNOFF_NETLIST]]
    foreach cell {c2c_load outbuf} {
        if {$cell ni $netlist} {
            error "line: the load cell $cell is not in the netlist"
        }
    }
    set text ""
    for {set tap 0} {$tap <= 8} {incr tap} {
        append text "xconverter_$tap t${tap}p t${tap}n vcc 0 c2c_load\n"
    }
    variable view_whole
    view
    if {$view_whole} {
        append text "xoutbuf combp combn outp outn vcc 0 outbuf\ncloadp outp 0 150f\ncloadn outn 0 150f\n"
    }
    return $text
}

# LINE VIEW OF THE EXTRACTED BLOCK
# A line deck measures the line and what loads its taps. In the extracted block the combiner reaches a tap
# through its input pair (tap on the base) and, one level on, through the tap muxes on that pair's collectors.
# The followers, the pulse and OR gates and the output XOR lie two levels and more from any tap, yet they hold
# most of the block's HBTs and switch at 3.2 GHz. The view keeps every device and wiring capacitor of the line,
# the input pairs, the muxes and the bias and mode decode, and the load resistors of the block's output; it
# drops the devices that reach a net of the later levels, and a wiring capacitor from a kept net to a dropped
# one goes to ground at its dropped end. doc/notes/line_combiner-line-view.md compares it with the whole block,
# which TITDLL_LINE_WHOLE=1 puts back. The schematic block (an instance of combiner inside line_combiner) is
# passed on whole.
namespace eval line {
    variable view_pattern {^(xcomb_x(shift|pulse|or)\S*|xcomb_[ac][0-9]+l[pn]|xcomb_p[0-9]+l?[pn]|xcomb_q[0-9]+l?[pn])$}
    variable view_path ""
    variable view_whole 0
}

proc line::view_nets {fields} {
    if {[string match -nocase c* [lindex $fields 0]]} {
        return [lrange $fields 1 2]
    }
    set last [expr {[llength $fields] - 1}]
    while {$last > 0 && [string first = [lindex $fields $last]] >= 0} {
        incr last -1
    }
    return [lrange $fields 1 [expr {$last - 1}]]
}

proc line::view_body {lines} {
    variable view_pattern
    set kept {}
    set dropped {devices 0 capacitors 0}
    set grounded 0
    foreach text $lines {
        set fields [regexp -all -inline {\S+} $text]
        if {![llength $fields] || [string match {\**} [lindex $fields 0]]} {
            lappend kept $text
            continue
        }
        set nets [view_nets $fields]
        set far [lmap net $nets {regexp -nocase $view_pattern $net}]
        if {![tcl::mathfunc::max 0 {*}$far]} {
            lappend kept $text
        } elseif {[string match -nocase c* [lindex $fields 0]] && [tcl::mathfunc::min {*}$far] == 0} {
            lset fields [expr {[lindex $far 0] ? 1 : 2}] gnd
            lappend kept [join $fields]
            incr grounded
        } else {
            dict incr dropped [expr {[string match -nocase c* [lindex $fields 0]] ? "capacitors" : "devices"}]
        }
    }
    return [list $kept $dropped $grounded]
}

# The netlist of the line decks: SIGNOFF_NETLIST with line_combiner's body replaced by the view, written once
# a run into the run folder.
proc line::view {} {
    variable view_path
    variable view_whole
    if {$view_path ne ""} {
        return $view_path
    }
    set source [env SIGNOFF_NETLIST]
    set file [open $source]
    set lines [split [read $file] \n]
    close $file
    set start [lsearch -regexp $lines {(?i)^\s*\.subckt\s+line_combiner\s}]
    set end [lsearch -start [expr {$start + 1}] -regexp $lines {(?i)^\s*\.ends}]
    if {$start < 0 || $end < 0} {
        error "line: no subcircuit line_combiner in $source"
    }
    set body [lrange $lines [expr {$start + 1}] [expr {$end - 1}]]
    if {[lsearch -regexp $body {(?i)^\s*x\S*\s.*\scombiner\s*$}] >= 0} {
        set view_whole 1
        set view_path $source
        puts "note: line_combiner is the schematic here, so the line decks hold its whole combiner"
        return $view_path
    }
    if {[info exists ::env(TITDLL_LINE_WHOLE)] && $::env(TITDLL_LINE_WHOLE)} {
        set view_whole 1
        set view_path $source
        puts "note: TITDLL_LINE_WHOLE is set, so the line decks hold the whole extracted line_combiner"
        return $view_path
    }
    lassign [view_body $body] kept dropped grounded
    if {[dict get $dropped devices] == 0} {
        error "line: the line view of $source dropped no device; its net names are not those of the extraction"
    }
    set view_path [file join [env SIGNOFF_DIR] line_view.spice]
    set file [open $view_path w]
    puts $file "* $source with the line view of line_combiner, written by benches/line.tcl (line::view)"
    puts $file [join [concat [lrange $lines 0 $start] $kept [lrange $lines $end end]] \n]
    close $file
    puts "note: the line decks hold the line view of the extracted line_combiner ([dict get $dropped devices]\
          devices past the combiner's muxes and [dict get $dropped capacitors] wiring capacitors among them\
          dropped, $grounded wiring capacitors grounded at their far end)"
    return $view_path
}

# Mode pins m1m0: 10 for 4x, 01 for 2x, 00 for 1x.
proc line::mode_sources {mode} {
    set vdd [env SIGNOFF_VDD]
    return "vm0 m0 0 [expr {$mode eq "2x" ? $vdd : 0}]\nvm1 m1 0 [expr {$mode eq "4x" ? $vdd : 0}]"
}

# DECKS
proc line::bits {code} {
    set vdd [env SIGNOFF_VDD]
    return [lmap bit {0 1 2} {expr {($code >> $bit) & 1 ? $vdd : 0}}]
}

# Each band runs with a reference near the frequency it would lock at: 800 MHz for band 3, and a period
# that scales as (6 + code) to the power -0.65, as the measured delay does, for the others. A slow band
# can hold almost two periods of 800 MHz at the slow corner and low vctrl, where its taps run too short of
# swing to pass the reference, although the band is never used there.
proc line::band_period {code} {
    variable period
    variable exponent
    variable fixed_period
    if {$fixed_period ne ""} {
        return $fixed_period
    }
    set scaled [expr {$period * pow(9.0 / (6 + $code), $exponent)}]
    return [expr {round($scaled * 1e12) * 1e-12}]
}

# Every deck uses KLU and gives each node 1 Tohm to ground (rshunt), without which the operating point of band 1
# at ff failed in every stepping mode.
proc line::head {title code vctrl_source {with_loads 1}} {
    variable root
    variable edge
    variable ibp_volts
    set period [band_period $code]
    set vcc [env SIGNOFF_VCC]
    set vdd [env SIGNOFF_VDD]
    set low [expr {$vcc - 0.45}]
    set high [expr {$vcc - 0.15}]
    set width [expr {$period / 2 - $edge}]
    lassign [bits $code] b0 b1 b2
    set taps [join [lmap tap {0 1 2 3 4 5 6 7 8} {string cat t${tap}p " " t${tap}n}]]
    if {"line_combiner" ni [subckts [env SIGNOFF_NETLIST]]} {
        error "line: the cell line_combiner is not in the netlist"
    }
    set netlist [view]
    set load_lines [expr {$with_loads ? [loads] : ""}]
    variable reference
    if {$reference eq ""} {
        set sources "vrefp srcp 0 pulse($low $high 0 $edge $edge $width $period)
vrefn srcn 0 pulse($high $low 0 $edge $edge $width $period)
rsrcp srcp refp 50
rsrcn srcn refn 50"
    } else {
        set sources $reference
    }
    return "$title
.include [env SIGNOFF_HEADER]
.include $netlist
.include [file join $root circuits line.sp]
vvcc vcc 0 $vcc
vvdd vdd 0 $vdd
$sources
vband0 band0 0 $b0
vband1 band1 0 $b1
vband2 band2 0 $b2
vctl vctrl 0 $vctrl_source
vibp ibp 0 $ibp_volts
[mode_sources 4x]
xdut refp refn $taps vctrl band0 band1 band2 vmid vwlo vwhi ibp m0 m1 combp combn vcc vdd 0 line
$load_lines"
}

# Each half of the ramp lasts 13 reference periods (16.25 ns in band 3), so every band gets the same number of
# delay points.
proc line::ramp_time {code} {
    variable ramp_periods
    return [expr {$ramp_periods * [band_period $code]}]
}

# vctrl falls from vdd to 0 and rises back at the same rate, so the lag of the bias path shifts the two halves
# by the same voltage in opposite senses and drops out. The line starts at vdd, where every band passes the
# reference from rest. A slow band started from rest at low vctrl may not: its duty error grows along the line
# and the last taps stop, although the same band keeps running once it has started.
# The rests at the rails last long enough (four periods at the start, three at 0 V and at the end) for at least
# one whole flight of each edge sense at each rail, with a line of up to 1.8 periods.
proc line::ramp_points {code} {
    set vdd [env SIGNOFF_VDD]
    set period [band_period $code]
    set ramp [ramp_time $code]
    set t1 [expr {4 * $period}]
    set t2 [expr {$t1 + $ramp}]
    set t3 [expr {$t2 + 3 * $period}]
    set t4 [expr {$t3 + $ramp}]
    set t5 [expr {$t4 + 3 * $period}]
    return [list 0 $vdd $t1 $vdd $t2 0 $t3 0 $t4 $vdd $t5 $vdd]
}

proc line::stop_time {code} {
    return [lindex [ramp_points $code] end-1]
}

# vctrl of the ramp at a time
proc line::ramp_at {time code} {
    set points [ramp_points $code]
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$time <= $t1} {
            set volts [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
            return $volts
        }
    }
    return [lindex $points end]
}

proc line::ramp_deck {dir code} {
    set step [expr {[band_period $code] / 50}]
    set stop [stop_time $code]
    set source "pwl([ramp_points $code])"
    set deck [file join $dir ramp$code.sp]
    set file [open $deck w]
    puts $file [head "line delay against vctrl, band $code" $code $source]
    puts $file ".control
set num_threads=1
option klu
option rshunt=1e12
tran $step $stop 0 $step
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata [file join $dir ramp$code.dat] v(t0p) v(t0n) v(t2p) v(t2n) v(t4p) v(t4n) v(t6p) v(t6n) v(t8p) v(t8n)
.endc
.end"
    close $file
    return $deck
}

# The bandwidth from vctrl to the load gates is taken by .ac with the line at rest. The gates set the load
# resistance, and so the delay, once the tail currents have followed.
proc line::ac_deck {dir} {
    variable bandwidth_points
    set deck [file join $dir bandwidth.sp]
    set file [open $deck w]
    puts $file [head "line bandwidth from vctrl to the load gates" 3 "dc 0.6 ac 1" 0]
    puts $file ".control
set num_threads=1
option klu
option rshunt=1e12
op
let level_vmid = v(vmid)
let level_vwlo = v(vwlo)
let level_vwhi = v(vwhi)
let supply_ma = -1000 * i(vvcc)
print level_vmid level_vwlo level_vwhi supply_ma
set level_vmid = \$&level_vmid
set level_vwlo = \$&level_vwlo
set level_vwhi = \$&level_vwhi"
    foreach {code point} $bandwidth_points {
        foreach bit {0 1 2} volts [bits $code] {
            puts $file "alter vband$bit dc = $volts"
        }
        puts $file "alter vctl dc = \$level_$point
ac dec 20 1e6 3e9
let gain = mag(v(xdut.vpg))
let low = gain\[0\]
meas ac bw_${code}_$point when gain=low*0.70711 fall=1"
    }
    puts $file ".endc
.end"
    close $file
    return $deck
}

# START-UP
# Both supplies ramp from 0 in 1 us with the line at rest, and the swing reference must have come up by the
# end: V_sw is I_u through the swing resistor, so it reads 0 while the reference sits in its zero state.
proc line::startup_deck {dir} {
    set vcc [env SIGNOFF_VCC]
    set vdd [env SIGNOFF_VDD]
    set deck [file join $dir startup.sp]
    set file [open $deck w]
    set text [head "line start-up from supplies ramping up" 3 "pwl(0 0 1u [expr {0.5 * $vdd}])" 0]
    set ramps [dict create \
        "vvcc vcc 0 $vcc" "vvcc vcc 0 pwl(0 0 1u $vcc)" \
        "vvdd vdd 0 $vdd" "vvdd vdd 0 pwl(0 0 1u $vdd)"]
    set text [string map $ramps $text]
    regsub -line {^vrefp srcp 0 .*$} $text "vrefp srcp 0 pwl(0 0 1u [expr {$vcc - 0.15}])" text
    regsub -line {^vrefn srcn 0 .*$} $text "vrefn srcn 0 pwl(0 0 1u [expr {$vcc - 0.45}])" text
    foreach bit {0 1 2} volts [bits 3] {
        regsub -line "^vband$bit band$bit 0 .*\$" $text "vband$bit band$bit 0 pwl(0 0 1u $volts)" text
    }
    puts $file $text
    puts $file ".control
set num_threads=1
option klu
option rshunt=1e12
tran 0.1n 1.3u 0 0.5n
let swing = v(vcc) - v(xdut.xbias.vsw)
meas tran startup_vsw avg swing from=1.2u to=1.3u
meas tran startup_time when swing=0.05 rise=1
.endc
.end"
    close $file
    return $deck
}

# A deck that finds no operating point is run again with the next shunt, and a transient that stalls on a
# time step too small is run again at half the step, twice at most. The combiner's HBTs near zero bias can put
# a NaN in the solution (doc/notes/combiner-operating-point.md). At ss the bandwidth deck needed 10 Gohm and
# a ramp stalled at 50 points a period. No shunt moves the solution, since 1 Gohm carries at most 2.5 nA.
# Each deck starts from the shunt that served the last one, because a failed operating point costs tens of s.
proc line::simulate_deck {deck} {
    variable shunts
    variable shunt_served
    variable step_halvings
    set file [open $deck]
    set text [read $file]
    close $file
    set shunt_index $shunt_served
    set halvings 0
    while 1 {
        set shunt [lindex $shunts $shunt_index]
        regsub -all -line {^option rshunt=\S+$} $text "option rshunt=$shunt" text
        spice::write $deck $text
        if {![catch {simulate $deck} result]} {
            set first $shunt_served
            set shunt_served $shunt_index
            if {$shunt_index != $first || $halvings > 0} {
                puts "note: [file tail $deck] ran with a shunt of $shunt ohm after $halvings halvings of its step"
            }
            return $result
        }
        set log [file rootname $deck].log
        set logged ""
        if {[file exists $log]} {
            set file [open $log]
            set logged [read $file]
            close $file
        }
        if {[regexp $spice::retry_pattern $logged]} {
            incr shunt_index
            if {$shunt_index >= [llength $shunts]} {
                error "line: no operating point for [file tail $deck] with a shunt of [join $shunts {, }] ohm"
            }
        } elseif {[regexp {Timestep too small; time = } $logged] && $halvings < $step_halvings &&
                [regexp -line {^tran (\S+) (\S+) 0 \S+( uic)?$} $text line step stop uic] &&
                [string is double -strict $step]} {
            set half [format %.6g [expr {$step / 2}]]
            set text [string map [list $line "tran $half $stop 0 $half$uic"] $text]
            incr halvings
        } else {
            error $result
        }
    }
}

proc line::log_value {text name} {
    if {![regexp -line "^${name}\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "line: no value for $name in the ngspice log"
    }
    return $value
}

# MEASUREMENT
# The line delay is the sum of four quarter-line delays, each from an edge at one tap to the next edge of the
# same sense two taps on, so the pairing holds up to twice the period. Each sample is placed at the ramp voltage
# of the middle of its flight and filed under the half of the ramp it was taken in. Samples taken while vctrl
# rests at a rail belong to both halves.
proc line::samples {data direction code} {
    set period [band_period $code]
    lassign [lmap {t v} [ramp_points $code] {set t}] t0 t1 t2 t3 t4
    set up {}
    set down {}
    foreach flight [measure::flights [measure::tap_crossings $data {0 2 4 6 8} $direction] [expr {2 * $period}]] {
        lassign $flight first t
        set middle [expr {0.5 * ($first + $t)}]
        set sample [list [ramp_at $middle $code] [expr {$t - $first}]]
        if {$middle > $t1 && $middle < $t2} {
            lappend down $sample
        } elseif {$middle > $t3 && $middle < $t4} {
            lappend up $sample
        } else {
            lappend up $sample
            lappend down $sample
        }
    }
    return [list [curve $up] [curve $down]]
}

# A curve must reach both rails with no gap wider than one and a half reference periods of ramp, or the band
# stopped passing the reference.
proc line::check_curve {curve what code} {
    variable ramp_periods
    set vdd [env SIGNOFF_VDD]
    set widest [expr {1.5 * $vdd / $ramp_periods}]
    if {[llength $curve] < 12} {
        error "line: $what has [llength $curve] delay points"
    }
    if {[lindex $curve 0 0] != 0 || [lindex $curve end 0] != $vdd} {
        error "line: $what does not reach both rails"
    }
    set previous 0.0
    foreach point [concat $curve [list [list $vdd 0]]] {
        set volts [lindex $point 0]
        if {$volts - $previous > $widest} {
            error "line: $what has no delay point between [format %.3f $previous] and [format %.3f $volts] V"
        }
        set previous $volts
    }
}

# A slow band may stop passing its reference near vctrl = 0 at a slow, cold corner, below any point that the
# loop visits. The lowest vctrl from which the curve runs to vdd with no gap is the band's floor, and it must
# lie below vwlo. A gap that ends inside the window or above it fails as in check_curve.
proc line::curve_floor {curve what vwlo} {
    variable ramp_periods
    set vdd [env SIGNOFF_VDD]
    set widest [expr {1.5 * $vdd / $ramp_periods}]
    if {[llength $curve] < 12} {
        error "line: $what has [llength $curve] delay points"
    }
    if {[lindex $curve end 0] != $vdd} {
        error "line: $what does not reach vdd"
    }
    set floor [lindex $curve 0 0]
    set previous 0.0
    foreach point $curve {
        set volts [lindex $point 0]
        if {$volts - $previous > $widest} {
            if {$volts >= $vwlo} {
                error "line: $what has no delay point between [format %.3f $previous] and [format %.3f $volts] V"
            }
            set floor $volts
        }
        set previous $volts
    }
    return $floor
}

proc line::band_floor {code} {
    variable floors
    if {[dict exists $floors $code]} {
        return [dict get $floors $code]
    }
    return 0.0
}

# a voltage held inside the measured range of a curve
proc line::within {curve volts} {
    return [expr {min([lindex $curve end 0], max([lindex $curve 0 0], $volts))}]
}

# Samples at one bias (the rails) are merged into their mean.
proc line::curve {samples} {
    set curve {}
    set group {}
    set previous {}
    foreach sample [lsort -real -index 0 $samples] {
        lassign $sample volts delay
        if {$previous ne {} && $volts != $previous} {
            lappend curve [mean_point $group]
            set group {}
        }
        lappend group $sample
        set previous $volts
    }
    if {[llength $group]} {
        lappend curve [mean_point $group]
    }
    return $curve
}

proc line::mean_point {group} {
    set sum 0.0
    foreach sample $group {
        set sum [expr {$sum + [lindex $sample 1]}]
    }
    return [list [lindex $group 0 0] [expr {$sum / [llength $group]}]]
}

proc line::interpolate {curve volts} {
    set first [lindex $curve 0]
    set last [lindex $curve end]
    if {$volts < [lindex $first 0] || $volts > [lindex $last 0]} {
        error "line: $volts V lies outside the measured range [lindex $first 0] to [lindex $last 0] V"
    }
    set low 0
    set high [expr {[llength $curve] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $curve $middle 0] < $volts} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [lindex $curve $low] v0 d0
    lassign [lindex $curve $high] v1 d1
    if {$v1 == $v0} {
        return $d1
    }
    return [expr {$d0 + ($d1 - $d0) * ($volts - $v0) / ($v1 - $v0)}]
}

# CHARACTERISATION
proc line::characterize {} {
    variable codes
    variable curves
    variable floors
    variable shifts
    variable levels
    variable bandwidths
    variable startup
    set dir [env SIGNOFF_DIR]
    file mkdir $dir

    # bandwidth and window levels
    set text [simulate_deck [ac_deck $dir]]
    set levels [dict create]
    foreach name {vmid vwlo vwhi} {
        dict set levels $name [log_value $text level_$name]
    }
    dict set levels supply_ma [log_value $text supply_ma]
    set bandwidths [dict create]
    foreach name [regexp -all -inline -line {^bw_\S+} $text] {
        dict set bandwidths [string range $name 3 end] [log_value $text $name]
    }
    if {![dict size $bandwidths]} {
        error "line: no bandwidth in the ngspice log"
    }

    # start-up
    set text [simulate_deck [startup_deck $dir]]
    set startup [dict create vsw [log_value $text startup_vsw] time [log_value $text startup_time]]
    if {[dict get $startup vsw] < 0.1} {
        error "line: the swing reference reads [dict get $startup vsw] V after the supply ramp"
    }

    # one ramp a band
    set curves [dict create]
    set floors [dict create]
    foreach code $codes {
        measure_band $dir $code
    }
    return $curves
}

# Every curve of a band with a floor is cut there, so that the lag fit and the figures read only the part of
# the band that passes its reference. The floor must stay below vwlo by the lag as well, because the delay at
# vwlo reads the down ramp that far below it.
proc line::measure_band {dir code} {
    variable curves
    variable shifts
    variable floors
    variable levels
    if {![dict exists $levels vwlo]} {
        error "line: band $code is measured before the window levels"
    }
    set vwlo [dict get $levels vwlo]
    simulate_deck [ramp_deck $dir $code]
    set data [measure::read_wrdata [file join $dir ramp$code.dat]]
    set halves {}
    set floor 0.0
    foreach direction {rise fall} {
        foreach half [samples $data $direction $code] name {up down} {
            set floor [expr {max($floor, [curve_floor $half "band $code, $direction edges, $name ramp" $vwlo])}]
            lappend halves $half
        }
    }
    set four [lmap half $halves {lmap point $half {expr {[lindex $point 0] >= $floor ? $point : [continue]}}}]
    set lags [list [lag {*}[lrange $four 0 1]] [lag {*}[lrange $four 2 3]]]
    if {$floor > 0} {
        set lag [tcl::mathfunc::max {*}$lags]
        if {$floor + $lag > $vwlo} {
            error "line: band $code passes its reference only above [format %.3f $floor] V, which with its lag of\
                   [format %.3f $lag] V reaches vwlo ([format %.3f $vwlo] V)"
        }
        puts "note: band $code passes its [format %.0f [expr {1e-6 / [band_period $code]}]] MHz reference only\
              above [format %.3f $floor] V of vctrl, below vwlo ([format %.3f $vwlo] V), and is measured from there"
    }
    dict set curves $code $four
    dict set shifts $code $lags
    dict set floors $code $floor
}

proc line::ready {} {
    variable curves
    if {![dict size $curves]} {
        characterize
    }
}

# The bias lags the ramp by about the same voltage on the way up and on the way down, so the up curve is the
# static one moved to higher vctrl and the down curve the static one moved to lower vctrl. The shift is the one
# that best lays the two on each other, and the static curve is the mean of the two moved back. Rising and
# falling edges are averaged.
proc line::clamp {volts} {
    return [expr {min([env SIGNOFF_VDD], max(0.0, $volts))}]
}

# The fit spans the middle 80 % of the range that both curves cover, rail to rail for a band with no floor.
proc line::mismatch {up down shift} {
    set low [expr {max([lindex $up 0 0], [lindex $down 0 0])}]
    set high [expr {min([lindex $up end 0], [lindex $down end 0])}]
    set sum 0.0
    for {set j 0} {$j <= 40} {incr j} {
        set volts [expr {$low + ($high - $low) * (0.1 + 0.8 * $j / 40.0)}]
        set difference [expr {[interpolate $up [within $up [expr {$volts + $shift}]]] -
                              [interpolate $down [within $down [expr {$volts - $shift}]]]}]
        set sum [expr {$sum + $difference * $difference}]
    }
    return $sum
}

# Coarse scan in 10 mV steps up to 300 mV, then 1 mV steps around the best.
proc line::lag {up down} {
    set best 0.0
    set least Inf
    for {set i 0} {$i <= 30} {incr i} {
        set sum [mismatch $up $down [expr {0.01 * $i}]]
        if {$sum < $least} {
            set least $sum
            set best [expr {0.01 * $i}]
        }
    }
    set centre $best
    for {set i -10} {$i <= 10} {incr i} {
        set shift [expr {$centre + 0.001 * $i}]
        if {$shift < 0} continue
        set sum [mismatch $up $down $shift]
        if {$sum < $least} {
            set least $sum
            set best $shift
        }
    }
    return $best
}

proc line::delay {code volts} {
    variable curves
    variable shifts
    ready
    set sum 0.0
    foreach {up down} [dict get $curves $code] shift [dict get $shifts $code] {
        set sum [expr {$sum + [interpolate $up [within $up [expr {$volts + $shift}]]] +
                              [interpolate $down [within $down [expr {$volts - $shift}]]]}]
    }
    return [expr {$sum / 4}]
}

proc line::level {name} {
    variable levels
    ready
    return [dict get $levels $name]
}

# Control voltage at which band code gives the delay, searched rail to rail by bisection, or "" if the band
# does not reach it. The delay falls as vctrl rises.
proc line::vctrl_for_delay {code target} {
    set low 0.0
    set high [env SIGNOFF_VDD]
    if {$target > [delay $code $low] || $target < [delay $code $high]} {
        return ""
    }
    for {set i 0} {$i < 40} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[delay $code $middle] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Line gain at a bias, in s/V, from the curve 20 mV either side.
proc line::gain {code volts} {
    set step 0.02
    set vdd [env SIGNOFF_VDD]
    set low [expr {max(0.0, $volts - $step)}]
    set high [expr {min($vdd, $volts + $step)}]
    return [expr {([delay $code $low] - [delay $code $high]) / ($high - $low)}]
}

# Lock point at a reference frequency: of the bands that reach one period inside the comparator window, the one
# that does it closest to vmid.
proc line::lock_point {frequency} {
    variable codes
    set period [expr {1.0 / $frequency}]
    set vmid [level vmid]
    set best {}
    foreach code $codes {
        set volts [vctrl_for_delay $code $period]
        if {$volts eq "" || $volts < [level vwlo] || $volts > [level vwhi]} continue
        if {$best eq {} || abs($volts - $vmid) < abs([dict get $best vctrl] - $vmid)} {
            set best [dict create code $code vctrl $volts gain [gain $code $volts]]
        }
    }
    if {$best eq {}} {
        error "line: no band reaches [format %.4g [expr {$period * 1e12}]] ps inside the window"
    }
    return $best
}

# FIGURES
proc line::figures {} {
    variable bandwidths
    variable startup
    variable period
    ready
    set vdd [env SIGNOFF_VDD]
    set vwlo [level vwlo]
    set vwhi [level vwhi]
    set vmid [level vmid]

    # A band with a floor is tuned from its floor up.
    set slowest 0.0
    set fastest Inf
    set overlap Inf
    set tuning 0.0
    set highest_floor 0.0
    for {set code 0} {$code < 8} {incr code} {
        set long($code) [delay $code $vwlo]
        set short($code) [delay $code $vwhi]
        set slowest [expr {max($slowest, $long($code))}]
        set fastest [expr {min($fastest, $short($code))}]
        set centre [delay $code $vmid]
        set floor [band_floor $code]
        set highest_floor [expr {max($highest_floor, $floor)}]
        foreach volts [list $floor $vdd] {
            set tuning [expr {max($tuning, abs([delay $code $volts] - $centre) / $centre)}]
        }
        if {$code > 0} {
            set previous [expr {$code - 1}]
            set shared [expr {$long($code) - $short($previous)}]
            set narrower [expr {min($long($code) - $short($code), $long($previous) - $short($previous))}]
            set overlap [expr {min($overlap, $shared / $narrower)}]
        }
    }
    set bandwidth Inf
    dict for {point value} $bandwidths {
        set bandwidth [expr {min($bandwidth, $value)}]
    }
    set lock [lock_point [expr {1.0 / $period}]]
    return [dict create \
        f_low_mhz [expr {1e-6 / $slowest}] \
        f_high_mhz [expr {1e-6 / $fastest}] \
        overlap_frac $overlap \
        tuning_pct [expr {100.0 * $tuning}] \
        vctrl_bw_mhz [expr {1e-6 * $bandwidth}] \
        lock_code [dict get $lock code] \
        lock_vctrl [dict get $lock vctrl] \
        k_ns_per_v [expr {1e9 * [dict get $lock gain]}] \
        vmid $vmid vwlo $vwlo vwhi $vwhi supply_ma [level supply_ma] \
        startup_vsw_mv [expr {1e3 * [dict get $startup vsw]}] \
        startup_us [expr {1e6 * [dict get $startup time]}] \
        floor_v $highest_floor]
}

# SELF-TEST
# Known answers for the measurement procedures, with no simulation: interpolation, the lag fit, the pairing of
# edges across more than one period, the figures over eight bands, and inputs that must fail.
proc line::synthetic_delay {code volts} {
    set x [expr {1.0 + 0.28 * tanh(($volts - 0.6) / 0.25)}]
    return [expr {1.25e-9 * pow(9.0 / (6 + $code), 0.65) * pow($x, -0.65)}]
}

proc line::selftest {} {
    variable curves
    variable shifts
    variable levels
    variable bandwidths
    variable startup
    if {![info exists ::env(SIGNOFF_VDD)]} {
        set ::env(SIGNOFF_VDD) 1.2
    }
    set vdd [env SIGNOFF_VDD]
    set failures {}
    set count 0
    proc check {name got want tolerance} {
        upvar 1 failures failures count count
        incr count
        if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
            lappend failures "$name: got $got, want $want"
        }
    }
    proc fails {name script} {
        upvar 1 failures failures count count
        incr count
        if {![catch {uplevel 1 $script}]} {
            lappend failures "$name: no error"
        }
    }

    # interpolation
    set line_curve {{0.0 1.0} {0.5 2.0} {1.0 3.0}}
    check interpolate-1 [interpolate $line_curve 0.25] 1.5 1e-12
    check interpolate-2 [interpolate $line_curve 1.0] 3.0 1e-12
    fails interpolate-3 {interpolate $line_curve 1.5}

    # lag fit: up curve moved 50 mV to higher vctrl, down curve 50 mV to lower
    set up {}
    set down {}
    for {set i 0} {$i <= 60} {incr i} {
        set volts [expr {$vdd * $i / 60.0}]
        lappend up [list $volts [synthetic_delay 3 [clamp [expr {$volts - 0.05}]]]]
        lappend down [list $volts [synthetic_delay 3 [clamp [expr {$volts + 0.05}]]]]
    }
    check lag-1 [lag $up $down] 0.05 0.002
    set curves [dict create 3 [list $up $down $up $down]]
    set shifts [dict create 3 [list [lag $up $down] [lag $up $down]]]
    check delay-1 [delay 3 0.6] [synthetic_delay 3 0.6] 2e-12
    check delay-2 [delay 3 0.775] [synthetic_delay 3 0.775] 3e-12

    # pairing: a line of 1.6 periods, edges 25 ps wide, taken from wrdata-like columns
    set period [band_period 3]
    set stage [expr {0.2 * $period}]
    set data [dict create time {}]
    foreach tap {0 2 4 6 8} {
        dict set data v(t${tap}p) {}
        dict set data v(t${tap}n) {}
    }
    set stop [expr {12 * $period}]
    for {set t 0.0} {$t < $stop} {set t [expr {$t + 5e-12}]} {
        dict lappend data time $t
        foreach tap {0 2 4 6 8} {
            set phase [expr {2 * 3.14159265358979 * ($t - $tap * $stage) / $period}]
            set level [expr {0.125 * tanh(5 * sin($phase))}]
            dict lappend data v(t${tap}p) [expr {2.375 + $level}]
            dict lappend data v(t${tap}n) [expr {2.375 - $level}]
        }
    }
    foreach direction {rise fall} {
        set half [lindex [samples $data $direction 3] 1]
        check pairing-$direction [lindex $half end 1] [expr {8 * $stage}] 1e-12
    }
    fails pairing-missing {samples [dict remove $data v(t8p)] rise 3}
    fails gap {check_curve {{0.0 1e-9} {0.2 1e-9} {1.2 1e-9}} gap 3}
    fails wrdata-missing {measure::read_wrdata /nonexistent/ramp.dat}

    # figures over eight bands against the same numbers worked out directly
    set curves [dict create]
    set shifts [dict create]
    for {set code 0} {$code < 8} {incr code} {
        set curve {}
        for {set i 0} {$i <= 120} {incr i} {
            set volts [expr {$vdd * $i / 120.0}]
            lappend curve [list $volts [synthetic_delay $code $volts]]
        }
        dict set curves $code [list $curve $curve $curve $curve]
        dict set shifts $code {0.0 0.0}
    }
    set levels [dict create vmid 0.6 vwlo 0.425 vwhi 0.775 supply_ma 2.0]
    set bandwidths [dict create 0_vwlo 9e7 7_vwhi 7e7 3_vmid 8e7]
    set startup [dict create vsw 0.25 time 5e-7]
    set result [figures]
    check f_low [dict get $result f_low_mhz] [expr {1e-6 / [synthetic_delay 0 0.425]}] 0.5
    check f_high [dict get $result f_high_mhz] [expr {1e-6 / [synthetic_delay 7 0.775]}] 0.5
    set overlap Inf
    set tuning 0.0
    for {set code 0} {$code < 8} {incr code} {
        set centre [synthetic_delay $code 0.6]
        foreach volts [list 0.0 $vdd] {
            set tuning [expr {max($tuning, abs([synthetic_delay $code $volts] - $centre) / $centre)}]
        }
        if {$code > 0} {
            set long [synthetic_delay $code 0.425]
            set short [synthetic_delay [expr {$code - 1}] 0.775]
            set width [expr {min($long - [synthetic_delay $code 0.775],
                                 [synthetic_delay [expr {$code - 1}] 0.425] - $short)}]
            set overlap [expr {min($overlap, ($long - $short) / $width)}]
        }
    }
    check overlap [dict get $result overlap_frac] $overlap 0.002
    check tuning [dict get $result tuning_pct] [expr {100 * $tuning}] 0.05
    check bandwidth [dict get $result vctrl_bw_mhz] 70.0 1e-9
    check lock_code [dict get $result lock_code] 3 0
    check lock_vctrl [dict get $result lock_vctrl] 0.6 0.002

    set curves {}
    set shifts {}
    set levels {}
    set bandwidths {}
    set startup {}
    foreach failure $failures {
        puts "selftest failed: $failure"
    }
    puts "selftest: [expr {$count - [llength $failures]}] passed, [llength $failures] failed"
    return [expr {[llength $failures] == 0}]
}

proc line::main {argv} {
    variable ramp_periods
    if {$argv eq "-selftest"} {
        if {![selftest]} {
            error "line: self-test failed"
        }
        return
    }
    foreach {key value} $argv {
        switch -- $key {
            -ramp_periods {set ramp_periods $value}
            default {error "line: unknown option $key"}
        }
    }
    set result [figures]
    variable view_whole
    puts "note: supply_ma is the vcc current at the operating point of the bandwidth deck, which holds the line\
          and its bias with [expr {$view_whole ? "the whole combiner" : "the combiner's input pairs and muxes (line view)"}]"
    foreach name {f_low_mhz f_high_mhz overlap_frac tuning_pct vctrl_bw_mhz lock_code lock_vctrl k_ns_per_v
                  vmid vwlo vwhi supply_ma startup_vsw_mv startup_us floor_v} {
        puts "$name = [format %.6g [dict get $result $name]]"
    }

    # delay table for the record
    set file [open [file join [env SIGNOFF_DIR] delays.txt] w]
    set vdd [env SIGNOFF_VDD]
    puts $file "# vctrl_v delay_ns for band 0 to 7"
    for {set i 0} {$i <= 48} {incr i} {
        set volts [expr {$vdd * $i / 48.0}]
        set row [format %.4f $volts]
        for {set code 0} {$code < 8} {incr code} {
            append row [format " %.5f" [expr {1e9 * [delay $code $volts]}]]
        }
        puts $file $row
    }
    close $file
}

if {[info script] eq $::argv0} {
    if {[catch {line::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
