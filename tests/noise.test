package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]

test noise-0 {benches/noise.tcl sources} -body {
    source [file join $here .. benches noise.tcl]
    string cat ok
} -result ok

proc near {want got tolerance} {
    return [expr {[string is double -strict $got] && abs($got - $want) <= $tolerance}]
}

proc scratch {name} {
    return [file join [configure -tmpdir] noise-[pid]-$name]
}

# CROSSINGS
# A sine of 1.25 ns period sampled every 10 ps, rising through zero at 100 ps plus whole periods.
proc sine {start {step 10e-12} {count 400}} {
    set times {}
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$start + $k * $step}]
        lappend times $t
        lappend values [expr {0.2 * sin(2 * acos(-1) * ($t - 100e-12) / 1.25e-9)}]
    }
    return [list $times $values]
}

test rising-1 {the cubic places a sine's rising crossings within a thousandth of a ps} -body {
    lassign [sine 3e-12] times values
    set edges [noise::rising $times $values]
    list [llength $edges] [near 100e-12 [lindex $edges 0] 1e-15] [near 1350e-12 [lindex $edges 1] 1e-15] \
        [near 3850e-12 [lindex $edges 3] 1e-15]
} -result {4 1 1 1}

test rising-2 {falling crossings are not taken} -body {
    lassign [sine 3e-12] times values
    set edges [noise::rising $times [lmap v $values {expr {-$v}}]]
    near 725e-12 [lindex $edges 0] 1e-15
} -result 1

# SHIFTS
# Crossings every 1.25 ns with a drift of 0.3 ps a period, the target crossing 2 ps early and the next two
# 0.5 and 0.1 ps early.
proc drifting {} {
    set edges {}
    for {set k 0} {$k < 12} {incr k} {
        set t [expr {40e-12 + $k * 1.2503e-9}]
        if {$k == 5} {set t [expr {$t - 2e-12}]}
        if {$k == 6} {set t [expr {$t - 0.5e-12}]}
        if {$k == 7} {set t [expr {$t - 0.1e-12}]}
        lappend edges $t
    }
    return $edges
}

test shift-1 {a stage kick's shift and memory are read against the drift} -body {
    lmap value [noise::shift [drifting] [expr {40e-12 + 5 * 1.25e-9}] stage] {expr {round($value * 1e15)}}
} -result {-2000 -500 -100}

test shift-2 {a combiner kick is read against the same edge a period either side} -body {
    set edges {100e-12 1350e-12 2598e-12 3850e-12}
    expr {round([lindex [noise::shift $edges 2600e-12 combiner] 0] * 1e15)}
} -result -2000

test shift-2b {a buffer kick is read against the edge two periods before and one after} -body {
    set edges {100e-12 1350.3e-12 2599.6e-12 3851e-12}
    list [expr {round([lindex [noise::shift $edges 2600e-12 output] 0] * 1e15)}] \
        [expr {round([lindex [noise::shift $edges 2600e-12 combiner] 0] * 1e15)}]
} -result {-1067 -1050}

test shift-3 {a missing crossing fails} -body {
    noise::shift {100e-12 1350e-12 3850e-12} 2600e-12 combiner
} -returnCodes error -match glob -result {noise: no crossing within *}

test shift-4 {a crossing too far from its target fails} -body {
    noise::nearest {100e-12 1350e-12} 700e-12 1.25e-9
} -returnCodes error -match glob -result {noise: no crossing within 312 ps*}

# KICKS
test kicks-1 {kick times crowd towards the crossing and their steps fill the window} -body {
    set times [noise::kick_times 1.25e-9]
    set sum 0.0
    set rising 1
    set previous 0
    foreach pair $times {
        lassign $pair tau step
        set sum [expr {$sum + $step}]
        if {$tau <= $previous} {set rising 0}
        set previous $tau
    }
    list [llength $times] $rising [near [expr {1.25e-9 - 2e-12}] $sum 1e-18] \
        [expr {[lindex $times 1 0] - [lindex $times 0 0] < [lindex $times end 0] - [lindex $times end-1 0]}]
} -result {20 1 1 1}

test kicks-2 {a kick source holds the charge of each kick} -body {
    set text [noise::kick_source test a b [list {2e-9 1e-15} {1e-9 2e-15}]]
    regexp {pwl\((.*)\)} $text -> points
    set charge 0.0
    foreach {t0 i0} [lrange $points 0 end-2] {t1 i1} [lrange $points 2 end] {
        set charge [expr {$charge + 0.5 * ($i0 + $i1) * ($t1 - $t0)}]
    }
    list [string match {itest b a pwl(*} $text] [near 3e-15 $charge 1e-21] [expr {[lindex $points 2] < 1e-9}]
} -result {1 1 1}

# LINEARITY
proc kick_row {kind tau size h} {
    return [dict create kind $kind index 0 size $size h $h h1 0.0 h2 0.0 tau $tau step 1e-12 label 0]
}

test linearity-1 {the worst doubled kick is found in either order, against the single kicks at its tau} -body {
    set rows [list [kick_row stage 10e-12 1 -10.0] [kick_row stage 20e-12 1 -6.0] [kick_row stage 40e-12 1 -4.0] \
        [kick_row stage 15e-12 2 -6.0] [kick_row stage 40e-12 2 -4.4]]
    list [noise::nonlinearity $rows stage] [noise::nonlinearity [lreverse $rows] stage]
} -result {25.0 25.0}

test linearity-2 {no doubled kick fails} -body {
    noise::nonlinearity [list [kick_row stage 10e-12 1 -10.0]] stage
} -returnCodes error -result {noise: no doubled stage kick}

test linearity-3 {a doubled kick outside the single kicks fails} -body {
    noise::nonlinearity [list [kick_row output 10e-12 1 -10.0] [kick_row output 20e-12 1 -8.0] \
        [kick_row output 30e-12 2 -6.0]] output
} -returnCodes error -result {noise: the doubled output kick at 30.00 ps lies outside the single kicks}

test sensitivity-1 {too few kicks fail} -body {
    noise::sensitivity [lmap tau {1e-12 2e-12 3e-12} {kick_row stage $tau 1 -1.0}] stage
} -returnCodes error -result {noise: 3 stage kicks, 20 at least}

# EDGE NOISE
# A flat bias point: 4e-24 A^2/Hz at every frequency of the analysis.
proc flat {label level} {
    return [list $label {1e4 1e6 1e8 1e10} [lrepeat 4 $level]]
}

test edge-1 {slow current moves an edge by the sum of h dtau} -body {
    set sensitivity [lmap k {0 1 2 3} {list [expr {$k * 1e-11}] 1e4 0.0 1e-11}]
    near [expr {4e-24 * (4 * 1e4 * 1e-11) ** 2}] [noise::kernel $sensitivity [list [flat 0.0 4e-24]] 1e4] 1e-40
} -result 1

test edge-2 {kicks half a period apart cancel at that frequency} -body {
    set sensitivity [list {0.0 1e4 0.0 1e-11} {0.5e-9 1e4 0.0 1e-11}]
    near 0.0 [noise::kernel $sensitivity [list [flat 0.0 4e-24]] 1e9] 1e-45
} -result 1

test edge-3 {the aliases of white current add to S/2 h^2 window over the rate's share} -body {
    # A single kick of 10 ps is flat in frequency, so each of the twelve multiples of 800 MHz up to 10 GHz
    # adds twice the baseband.
    set sensitivity [list {1e-12 1e4 0.0 1e-11}]
    set spectrum [noise::edge_spectrum $sensitivity [list [flat 0.0 4e-24]] {1e4 1e7} 800e6 1e10]
    set base [expr {4e-24 * (1e4 * 1e-11) ** 2}]
    list [near [expr {25 * $base}] [lindex $spectrum 0] 1e-40] [near [expr {25 * $base}] [lindex $spectrum 1] 1e-40]
} -result {1 1}

test edge-4 {a rate beyond the analysis fails} -body {
    noise::edge_spectrum [list {1e-12 1e4 0.0 1e-11}] [list [flat 0.0 4e-24]] {1e4} 20e9 1e10
} -returnCodes error -result {noise: no multiple of 2e+10 Hz inside the analysis}

test edge-5 {each kick takes the noise of its own bias point} -body {
    set points [list [flat -0.1 1e-24] [flat 0.1 9e-24]]
    set low [noise::kernel [list {0.0 1e4 -0.1 1e-11}] $points 1e4]
    set high [noise::kernel [list {0.0 1e4 0.1 1e-11}] [lreverse $points] 1e4]
    list [near [expr {1e-24 * 1e-14}] $low 1e-42] [near [expr {9e-24 * 1e-14}] $high 1e-42]
} -result {1 1}

test label-1 {bias points are interpolated in their label, given in either order} -body {
    set points {{0.1 3.0} {-0.1 1.0}}
    list [noise::at_label $points 0.0] [noise::at_label [lreverse $points] 0.05] [noise::at_label $points 0.5] \
        [noise::at_label $points -0.5]
} -result {2.0 2.5 3.0 1.0}

# BIAS POINTS OF THE COMBINER
test drives-1 {drives of t0 where the swept output crosses each label, with the ends} -body {
    set swept [lmap k [lsearch -all [lrepeat 81 x] x] {expr {-0.004 + $k * 0.0001}}]
    set outputs [lmap d $swept {expr {0.25 * tanh(($d - 0.0002) / 0.0004)}}]
    set drives [noise::drives $swept $outputs]
    set expected [lmap label {-0.2 -0.1 0 0.1 0.2} {expr {0.0002 + 0.0002 * log((1 + $label / 0.25) / (1 - $label / 0.25))}}]
    list [llength $drives] [lindex $drives 0] [lindex $drives end] \
        {*}[lmap want $expected got [lrange $drives 1 end-1] {near $want $got 1e-5}]
} -result {7 -0.1 0.1 1 1 1 1 1}

test drives-2 {an output that falls through the sweep fails} -body {
    noise::drives {-0.001 0 0.001} {0.25 0 -0.25}
} -returnCodes error -result {noise: the combiner's output does not rise through -0.200 V in the sweep of t0}

test memory-1 {the stage's memory share is the later shifts over the kicked one} -body {
    set rows [list [dict create kind stage size 1 h -10.0 h1 -1.0 h2 -0.5] \
        [dict create kind stage size 1 h -5.0 h1 0.5 h2 0.0] [dict create kind stage size 2 h -9.0 h1 -9.0 h2 0.0] \
        [dict create kind output size 1 h -3.0 h1 -3.0 h2 0.0]]
    noise::memory_share $rows
} -result 0.13333333333333333

# LOOP TRANSFER
test loop-1 {line noise well inside the loop bandwidth is the stages less 3/8 of the line} -body {
    near 0.625 [noise::line_factor 1e3 10e6] 1e-6
} -result 1

test loop-2 {line noise far outside the loop bandwidth is the stages alone} -body {
    near 1.75 [noise::line_factor 1e12 10e6] 1e-6
} -result 1

test loop-3 {low and high pass are halves at the bandwidth and add to one} -body {
    list [noise::low_pass 10e6 10e6] [noise::high_pass 10e6 10e6] \
        [near 1.0 [expr {[noise::low_pass 3e6 10e6] + [noise::high_pass 3e6 10e6]}] 1e-12]
} -result {0.5 0.5 1}

test budget-1 {each source on its own transfer} -body {
    set grid {1e3 1e12}
    set white [expr {2 * 1e-26 / 800e6}]
    set parts [dict create bandwidth 10e6 gain 1e-9 current 100e-6 bias_gain 2.0 \
        stage_spectrum [list $white $white] bias_spectrum {4e-14 4e-14} pump_spectrum {1e-22 1e-22} \
        c2c_variance 1e-26 combiner_spectrum {3e-36 3e-36} output_spectrum {5e-36 5e-36}]
    set sources [noise::budget $parts $grid]
    list [near [expr {0.625 * $white}] [lindex [dict get $sources line] 0] 1e-42] \
        [near [expr {1.75 * $white}] [lindex [dict get $sources line] 1] 1e-42] \
        [near $white [lindex [dict get $sources refbuf] 0] 1e-42] \
        [near 0.0 [lindex [dict get $sources bias] 0] 1e-40] \
        [near [expr {0.375 ** 2 * 0.25e-18 * 4e-14}] [lindex [dict get $sources bias] 1] 1e-40] \
        [near [expr {0.375 ** 2 * 1e-22 / (100e-6 * 800e6) ** 2}] [lindex [dict get $sources pump] 0] 1e-40] \
        [near 0.0 [lindex [dict get $sources pump] 1] 1e-40] \
        [near [expr {0.375 ** 2 * 2 * $white}] [lindex [dict get $sources c2c] 0] 1e-42] \
        [lindex [dict get $sources combiner] 0] [lindex [dict get $sources outbuf] 1]
} -result {1 1 1 1 1 1 1 1 3e-36 5e-36}

# SPECTRA
test spectrum-1 {a white spectrum integrates to its level times the band} -body {
    set grid [noise::grid 10e3 100e6 20]
    set rms [noise::rms $grid [lrepeat [llength $grid] 1e-30]]
    list [llength $grid] [near [expr {sqrt(1e-30 * (100e6 - 10e3))}] $rms 1e-20]
} -result {81 1}

test spectrum-2 {log-log interpolation of a 1/f spectrum} -body {
    near 1e-21 [noise::at {1e3 1e5} {1e-20 1e-22} 1e4] 1e-30
} -result 1

test spectrum-3 {a frequency outside the analysis fails} -body {
    noise::at {1e4 1e10} {1.0 1.0} 1e3
} -returnCodes error -match glob -result {noise: 1000 Hz lies outside the analysis*}

test dbc-1 {1e-30 s^2/Hz of timing at 3.2 GHz} -body {
    format %.2f [lindex [noise::dbc {1e-30}] 0]
} -result -96.94

# RAW FILES
# A small ascii noise plot in ngspice's raw format, written for these tests: two devices at a node, one with a
# flicker part, at three frequencies.
set noise_plot {Title: noise bench case: two devices at a node
Date: none
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 7
No. Points: 3
Variables:
	0	frequency	frequency grid=3
	1	inoise_spectrum	current-density
	2	onoise_spectrum	voltage-density
	3	onoise_q.xs1.xq1.qnpn13g2	voltage-density
	4	onoise_q.xs1.xq1.qnpn13g2_ic	voltage-density
	5	onoise_n.xs2.xmp1.nsg13_hv_pmos	voltage-density
	6	onoise_n.xs2.xmp1.nsg13_hv_pmos_flicker	voltage-density
Values:
 0	1.000000000000000e+04
	2.000000000000000e-12
	4.000000000000000e-09
	3.000000000000000e-09
	3.000000000000000e-09
	2.645751311064591e-09
	1.000000000000000e-09
 1	1.000000000000000e+06
	1.000000000000000e-12
	2.000000000000000e-09
	1.200000000000000e-09
	1.200000000000000e-09
	1.600000000000000e-09
	0.000000000000000e+00
 2	1.000000000000000e+08
	5.000000000000000e-13
	1.000000000000000e-09
	6.000000000000000e-10
	6.000000000000000e-10
	8.000000000000000e-10
	0.000000000000000e+00
}

proc noise_plot {} {
    return [makeFile $::noise_plot noise_plot.raw]
}
test raw-1 {an ascii noise plot is read whole} -body {
    set data [noise::read_raw [noise_plot]]
    list [llength [dict keys $data]] [dict get $data frequency]
} -result {7 {1.000000000000000e+04 1.000000000000000e+06 1.000000000000000e+08}}

test raw-2 {devices are the vectors that are no part of another} -body {
    noise::devices [dict keys [noise::read_raw [noise_plot]]]
} -result {q.xs1.xq1.qnpn13g2 n.xs2.xmp1.nsg13_hv_pmos}

test raw-3 {the chosen devices' noise is referred to the injected current} -body {
    set data [noise::read_raw [noise_plot]]
    lassign [noise::referred $data {^[a-z]+\.xs1\.}] frequencies spectrum count
    list $count [near 2.25e-24 [lindex $spectrum 0] 1e-36] [near 3.6e-25 [lindex $spectrum 1] 1e-37] \
        [near 9e-26 [lindex $spectrum 2] 1e-38]
} -result {1 1 1 1}

test raw-4 {a pattern that matches no device fails} -body {
    noise::referred [noise::read_raw [noise_plot]] {^[a-z]+\.xpump\.}
} -returnCodes error -result {noise: no device matches ^[a-z]+\.xpump\. in the noise plot}

test raw-5 {a binary plot is read as the ascii one} -body {
    set path [scratch binary.raw]
    set file [open $path wb]
    puts -nonewline $file "Title: case\nPlotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tvoltage-density\nBinary:\n"
    puts -nonewline $file [binary format q4 {1e4 2e-9 1e5 1e-9}]
    close $file
    set data [noise::read_raw $path]
    file delete $path
    list [dict get $data frequency] [dict get $data onoise_spectrum]
} -result {{10000.0 100000.0} {2e-9 1e-9}}

test raw-6 {a binary plot cut short fails} -body {
    set path [scratch short.raw]
    set file [open $path wb]
    puts -nonewline $file "Title: case\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tvoltage-density\nBinary:\n"
    puts -nonewline $file [binary format q3 {1e4 2e-9 1e5}]
    close $file
    catch {noise::read_raw $path} message
    file delete $path
    set message
} -match glob -result {noise: * holds 24 bytes for 2 points of 2 variables}

test raw-7 {a nan in a plot fails} -body {
    set path [scratch nan.raw]
    set file [open $path w]
    puts $file "Title: case\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tvoltage-density\nValues:\n 0\t1e4\n\tnan"
    close $file
    catch {noise::read_raw $path} message
    file delete $path
    set message
} -match glob -result {noise: * has "nan" at point 0}

test raw-8 {a missing plot fails} -body {
    noise::read_raw /nonexistent/noise.raw
} -returnCodes error -result {noise: ngspice wrote no /nonexistent/noise.raw}

test raw-9 {a garbled header fails} -body {
    set path [scratch garbled.raw]
    set file [open $path w]
    puts $file "Title: case\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\nValues:\n 0\t1e4"
    close $file
    catch {noise::read_raw $path} message
    file delete $path
    set message
} -match glob -result {noise: * lists 1 of 2 variables}

# SLOPE
test slope-1 {the slope of a tap's rising crossings} -body {
    set times {}
    set p {}
    set n {}
    for {set k 0} {$k < 500} {incr k} {
        set t [expr {$k * 10e-12}]
        set v [expr {0.18 * sin(2 * acos(-1) * $t / 1.25e-9)}]
        lappend times $t
        lappend p [expr {2.375 + 0.5 * $v}]
        lappend n [expr {2.375 - 0.5 * $v}]
    }
    set data [dict create time $times v(t8p) $p v(t8n) $n]
    near [expr {0.18 * 2 * acos(-1) / 1.25e-9}] [noise::slope $data 8] 2e6
} -result 1

test slope-2 {a tap without crossings fails} -body {
    noise::slope [dict create time {0 1e-11 2e-11} v(t8p) {2.4 2.4 2.4} v(t8n) {2.3 2.3 2.3}] 8
} -returnCodes error -result {noise: t8 has 0 rising crossings}

cleanupTests
