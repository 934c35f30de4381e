#!/usr/bin/env tclsh

# benches/loop.tcl sources this file from inside a procedure, where namespace eval would nest every namespace
# of this file and of those it sources under ::loop, so the file reads itself again at the global level.
if {[info level] > 0} {
    uplevel #0 [list source [info script]]
    return
}

namespace eval model {
    variable root [pwd]
    variable benches [file dirname [file normalize [info script]]]

    # Time steps. A converter times a tap's crossing to the first time point after it. In the runs of the loop
    # alone the line ends a step resolution after each rising crossing of t0 and t8, so that the detector times
    # them to 0.5 ps, and the longest step applies between crossings. The monitor runs take fixed steps of
    # 40 ps instead, because the combiner times both crossings of every tap, and bounded steps there cost more
    # in rejected time points than they save.
    variable resolution 0.5e-12
    variable loop_step 200e-12
    variable monitor_step 40e-12
    variable sample 1e-9

    # run plan
    variable cold_frequencies {760e6 800e6 840e6}
    variable frequency 800e6
    variable out_of_range 1.4e9
    variable duties {0.505 0.495}
    variable release 20e-9
    variable lock_wait 4.5e-6
    variable cold_stop 6e-6
    variable out_of_range_stop 7e-6
    variable slot 3e-6
    variable ramp_time 100e-6
    variable cool_rate 6.6e6 ;# C/s, four times the ramp's rate
    variable blank_time 200e-9

    # The band register holds no code before the first clk_div8 edge after reset, so bands are checked from here.
    variable band_start 100e-9

    # c2c delay, which is common to every tap
    variable converter_delay 30e-12

    # block figures of this run, filled by characterize
    variable figures {}
    variable card {}
}
source [file join $model::benches measure.tcl]
source [file join $model::benches spice.tcl]
if {![namespace exists ::line]} {
    source [file join $model::benches line.tcl]
}
source [file join $model::benches fit.tcl]
source [file join $model::benches pfd.tcl]
namespace eval model {
    namespace import ::spice::env ::spice::simulate ::spice::value
}

proc model::write {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# LINE MODEL
# The Verilog-A line is compiled into the run folder.
proc model::compile_line {dir} {
    variable root
    set osdi [file join $dir line.osdi]
    if {[catch {exec openvaf [file join $root model line.va] -o $osdi 2>@1} message]} {
        error "model: openvaf failed on model/line.va: $message"
    }
    if {![file exists $osdi]} {
        error "model: openvaf wrote no $osdi"
    }
    return $osdi
}

# Verilator builds the logic with its vector ports. d_cosim calls the logic on both edges of the reference, and
# a Verilator library costs less a call than Icarus.
proc model::compile_logic {dir} {
    variable root
    set sources [lsort [glob -nocomplain [file join $root rtl *.sv]]]
    if {![llength $sources]} {
        error "model: no logic in rtl/"
    }
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice vlnggen -- -Wno-fatal --top-module titdll_logic_vector \
        [file join $root model titdll_logic_vector.v] {*}$sources > vlnggen.log 2>@1} message]
    cd $here
    set library [file join $dir titdll_logic_vector.so]
    if {$failed || ![file exists $library]} {
        error "model: the logic did not build (see [file join $dir vlnggen.log]): $message"
    }
    return $library
}

# BENCH INPUTS
# Reset, register bus and forces come from one d_source vector file, so no analog source or bridge is
# evaluated for them at every time step. A bus operation is {time addr data write}: a write holds raw_we for
# 20 ns, which the retiming flops turn into exactly one clk_div8 cycle, and a read leaves the address in place.
# A force is {time name level}, where name is dead, high_k or low_k.
proc model::input_names {} {
    set names {raw_reset raw_addr3 raw_addr2 raw_addr1 raw_addr0}
    foreach bit {7 6 5 4 3 2 1 0} {
        lappend names raw_data$bit
    }
    lappend names raw_we dead
    for {set tap 0} {$tap < 8} {incr tap} {
        lappend names high_$tap low_$tap
    }
    return $names
}

proc model::input_file {path operations forces} {
    variable release
    set names [input_names]

    # rst_n falls at 2 ns so that every asynchronous reset sees an edge
    set events [list {0 raw_reset 1} {2e-9 raw_reset 0} [list $release raw_reset 1]]
    foreach operation $operations {
        lassign $operation time addr data write
        foreach bit {3 2 1 0} {
            lappend events [list $time raw_addr$bit [expr {($addr >> $bit) & 1}]]
        }
        foreach bit {7 6 5 4 3 2 1 0} {
            lappend events [list $time raw_data$bit [expr {($data >> $bit) & 1}]]
        }
        if {$write} {
            lappend events [list $time raw_we 1] [list [expr {$time + 20e-9}] raw_we 0]
        }
    }
    lappend events {*}$forces

    set state [dict create]
    foreach name $names {
        dict set state $name 0
    }
    set lines {}
    set previous ""
    foreach event [lsort -real -index 0 [lsort -index 1 $events]] {
        lassign $event time name level
        if {![dict exists $state $name]} {
            error "model: no bench input $name"
        }
        if {$previous ne "" && $time != $previous} {
            lappend lines [row $previous $names $state]
        }
        dict set state $name $level
        set previous $time
    }
    lappend lines [row $previous $names $state]
    write $path "[join $lines \n]\n"
}

proc model::row {time names state} {
    return "[format %.12e $time] [join [lmap name $names {string cat [dict get $state $name] s}]]"
}

# DECK
# options: frequency, duty, stop, temp (a source), operations, forces, step, and parts, a list of the optional
# parts: monitor (the combiner, its forces and the dividers), bus (the host's register bus) and error (the
# phase error probe). A run without the monitor has the line compute only t0, t3 and t8, which the detector
# reads, and the logic's bus and monitor clock are tied low.
proc model::deck {dir run options} {
    variable root
    variable figures
    variable sample
    variable resolution
    set frequency [dict get $options frequency]
    set stop [dict get $options stop]
    set parts [dict get $options parts]
    set monitor [expr {"monitor" in $parts}]
    set bus [expr {$monitor || "bus" in $parts}]
    set vcc [env SIGNOFF_VCC]
    set vdd [env SIGNOFF_VDD]
    set taps [join [lmap tap {0 1 2 3 4 5 6 7 8} {string cat t${tap}p " " t${tap}n}]]
    set converted [expr {$monitor ? {0 1 2 3 4 5 6 7 8} : {0 3 8}}]
    set mask 0
    foreach tap $converted {
        set mask [expr {$mask | (1 << $tap)}]
    }

    set text "titdll behavioural model, $run\n"
    set blocks {converter detector pump wincomp logic}
    if {$monitor} {
        lappend blocks combiner divider
    }
    foreach block $blocks {
        append text ".include [file join $root model $block.sp]\n"
    }
    append text ".param [join [lmap key {converter_delay filter_delay gate_delay flop_delay reset_delay window_early
        window_late pump_edge hold_resistance loop_capacitance comparator_delay pump_gain} {
            format %s=%.6g $key [dict get $figures $key]}]]\n"
    append text "
* SUPPLIES, REFERENCE PHASE AND TEMPERATURE
vvcc vcc 0 $vcc
vvdd vdd 0 $vdd
vphase phase 0 pwl(0 0 [format %.9g $stop] [format %.9g [expr {$stop * $frequency}]])
vtemp temp 0 [dict get $options temp]

* LINE
nline phase vctrl band0 band1 band2 temp ibp $taps vmid vwlo vwhi vcc 0 line_fitted
[line_card [dict get $options duty] $mask [expr {$monitor ? 0 : $resolution}]]

* CONVERTERS
"
    foreach tap $converted {
        append text "xconvert$tap t${tap}p t${tap}n d$tap converter_model\n"
    }
    append text "
* DETECTOR, PUMP AND COMPARATOR
xdetector d0 d8 d3 pfd_en up dn el harm wa wb refclk detector_model
xpump up dn hold vctrl vmid ibp vdd pump_model
xwincomp vctrl vwlo vwhi tlo thi wincomp_model

* BENCH INPUTS
ainputs \[[join [input_names]]\] bench_inputs
.model bench_inputs d_source(input_file=\"$run.vec\")
"
    if {$monitor} {
        append text "
* COMBINER AND MONITOR
* The combiner reads its own copy of each tap, which the forces can hold high or low.
"
        for {set tap 0} {$tap < 8} {incr tap} {
            append text "aheld$tap \[d$tap ~low_$tap\] kept$tap bench_and\n"
            append text "aforce$tap \[kept$tap high_$tap\] c$tap bench_or\n"
        }
        append text "xcombiner c0 c1 c2 c3 c4 c5 c6 c7 mode1 mode0 combined combiner_model
aoutput \[combined ~dead\] output bench_and
xdivider output mon_clk divider_model
"
    }
    set ports {}
    foreach name {addr3 addr2 addr1 addr0 data7 data6 data5 data4 data3 data2 data1 data0 we} {
        lappend ports [expr {$bus ? [string map {addr reg_addr data reg_wdata we reg_we} $name] : "zero"}]
    }
    append text "
* LOGIC
arst raw_reset rst_n bench_buffer
"
    if {$bus} {
        append text "* The bus is retimed on the falling clk_div8 edge, half a cycle away from the logic's own edge.
abusclock clk_div8 bus_clock bench_inverter
"
        foreach name {addr3 addr2 addr1 addr0 data7 data6 data5 data4 data3 data2 data1 data0} {
            set port [string map {addr reg_addr data reg_wdata} $name]
            append text "aretime_$name raw_$name bus_clock zero zero $port ${port}_b bench_flop\n"
        }
        append text "aretime_we1 raw_we bus_clock zero zero we1 we1_b bench_flop
aretime_we2 we1 bus_clock zero zero we2 we2_b bench_flop
awe \[we1 we2_b\] reg_we bench_and
"
    }
    append text "azero zero bench_low
xlogic refclk rst_n clk_div8 el harm wa wb tlo thi [expr {$monitor ? "mon_clk" : "zero"}] [join [lrange $ports 0 3]]
+ [join [lrange $ports 4 end]]
+ rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 lock dband2 dband1 dband0 mode1 mode0 hold pfd_en
+ titdll_logic_core
aband \[dband0 dband1 dband2\] \[band0 band1 band2\] bench_output
"
    set analog {v(vctrl)}
    if {"error" in $parts} {
        append text "
* PHASE ERROR
* The phase error as the detector sees it: the difference of the pump pulses averaged over a few periods.
eerror error_drive 0 xpump.upa xpump.dna [format %.6g [expr {1e12 / $frequency}]]
rerror error_drive error_ps 1k
cerror error_ps 0 [format %.6g [expr {4.0 / $frequency / 1e3}]]
"
        lappend analog v(error_ps)
    }

    # The logic's outputs are printed from their events, since a bridge to an analog probe is evaluated at every
    # iteration.
    set events [concat {lock dband0 dband1 dband2} [expr {$bus ? {rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7} : {}}]]
    append text "
.model bench_buffer d_buffer(rise_delay=1e-12 fall_delay=1e-12)
.model bench_output dac_bridge(out_low=0 out_high=[format %.6g $vdd] t_rise=50e-12 t_fall=50e-12)
.model bench_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model bench_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model bench_inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model bench_flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model bench_low d_pulldown

* Gear integration: under trap the line's frequency node, a derivative of the reference phase, rings
* without damping after the zero-length steps that the event iterations take, and its taps then jump.
.options interp method=gear
.control
set num_threads=1
pre_osdi [file join $dir line.osdi]
save [join $analog]
esave [join $events]
tran [format %.6g $sample] [format %.9g $stop] 0 [format %.6g [dict get $options step]]
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata [file join $dir $run.dat] [join $analog]
eprint [join $events] > [file join $dir $run.events]
.endc
.end
"
    input_file [file join $dir $run.vec] [dict get $options operations] [dict get $options forces]
    set deck [file join $dir $run.sp]
    write $deck $text
    return $deck
}

# The fitted card of this run under the deck's own name, with the reference duty of the run.
proc model::line_card {duty mask resolution} {
    variable card
    if {![regsub -line {^\.model\s+\S+\s+line\s*$} $card ".model line_fitted line" text]} {
        error "model: the line card has no .model line"
    }
    return "$text\n+ duty = $duty\n+ tap_mask = $mask\n+ resolution = $resolution"
}

# CHARACTERISATION
# Every block figure of the model comes from transistor runs of this bench at this corner: the line card from
# benches/fit.tcl, the pump gain and the vctrl node from its pump deck at the corner's bias range, the window and
# the reset loop from the pfd bench's decks.
proc model::characterize {dir} {
    variable card
    variable cold_frequencies
    variable out_of_range
    variable frequency
    set sub [file join $dir line]
    file mkdir $sub
    set own [fit::temperature_name [env SIGNOFF_TEMP]]
    set runs [lmap reference [concat $cold_frequencies $out_of_range] {list $reference $own}]
    set file [open [fit::line_card $sub [env SIGNOFF_CORNER] $runs $frequency]]
    set card [read $file]
    close $file
    block_figures $dir
}

# Pump gain, vctrl node, detector window and reset loop of the corner.
proc model::block_figures {dir} {
    variable figures
    variable converter_delay

    # bias range of the corner, as the pfd bench takes it
    set sub [file normalize [file join $dir pfd]]
    file mkdir $sub
    set range [pfd::bias_range $sub]
    set pfd::ibias [lindex [dict get $range low] 0]
    set pfd::vmid [dict get $range vmid]

    # pump at the lowest, middle and highest bias at both window edges and mid
    set low [lindex [dict get $range low] 0]
    set high [lindex [dict get $range high] 0]
    set biases [list $low [expr {0.5 * ($low + $high)}] $high]
    set points {}
    foreach bias $biases {
        foreach level {vwlo vmid vwhi} {
            lappend points $bias [dict get $range $level]
        }
    }
    set pump [fit::pump_run $sub [dict get $range vmid] $points]
    set ratios {}
    foreach {bias volts} $points currents [dict get $pump currents] {
        lassign $currents up dn
        lappend ratios [expr {0.5 * ($up + $dn) / $bias}]
    }
    set gain [expr {[tcl::mathop::+ {*}$ratios] / [llength $ratios]}]
    puts "note: pump current [join [lmap r $ratios {format %.3f $r}] {, }] x ibias at\
        [join [lmap b $biases {format %.0f [expr {$b * 1e6}]}] {, }] uA (vwlo, vmid, vwhi each)"

    # detector
    set nodeset [pfd::operating_point $sub [pfd::sign_errors_list]]
    set sign [pfd::sign_run $sub $nodeset]
    lassign [pfd::window $sub $nodeset] late early

    # The reset loop runs from the later edge through a flop, the AND and the reset delay and back through the
    # flop's reset, so the delay is what the loop leaves after two flop and two gate delays.
    set flop 20e-12
    set gate 5e-12
    set reset [expr {max(10e-12, [dict get $sign loop] - 2 * $flop - 2 * $gate)}]
    set figures [dict create converter_delay $converter_delay filter_delay 10e-12 gate_delay $gate flop_delay $flop \
        reset_delay $reset window_early $early window_late $late pump_edge 20e-12 hold_resistance 1e3 \
        loop_capacitance [dict get $pump capacitance] comparator_delay 1e-9 pump_gain $gain]
    puts "note: model blocks: pump [format %.3f $gain] x ibias into [format %.3f [expr {1e12 * [dict get $pump capacitance]}]] pF,\
        window [format %.0f [expr {$early * 1e12}]] and [format %.0f [expr {$late * 1e12}]] ps,\
        reset loop [format %.0f [expr {[dict get $sign loop] * 1e12}]] ps"
}

# RUNS
proc model::simulate_run {dir run options} {
    set begin [clock milliseconds]
    set deck [deck $dir $run $options]
    simulate $deck
    set data [measure::read_wrdata [file join $dir $run.dat]]
    set data [sample_events $data [read_events [file join $dir $run.events]]]
    puts "note: run $run, [format %.1f [expr {[dict get $options stop] * 1e6}]] us at\
        [format %.0f [expr {[dict get $options step] * 1e12}]] ps steps,\
        [format %.0f [expr {([clock milliseconds] - $begin) / 1000.0}]] s"
    return $data
}

# EVENTS
# eprint lists the node names under "Results Data" and then a row for each time at which one of them changed,
# with a level and a strength for each node (1s). Returns the names and the rows as {time levels}, with 0 and
# 1 as read and 0.5 for an unknown level.
proc model::read_events {path} {
    if {![file exists $path]} {
        error "model: ngspice wrote no $path"
    }
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    set start [lsearch -glob $lines {*Results Data*}]
    if {$start < 0} {
        error "model: no event results in $path"
    }
    set names {}
    set rows {}
    foreach line [lrange $lines $start+1 end] {
        set line [string trim $line]
        if {$line eq "" || $line eq "Time or Step"} continue
        if {[string match {\*\*\*\**} $line]} break
        if {![string is double -strict [lindex $line 0]]} {
            if {[llength $rows]} {
                error "model: node name $line after the event rows in $path"
            }
            lappend names $line
            continue
        }
        if {[llength $line] != [llength $names] + 1} {
            error "model: event row \"$line\" in $path has [expr {[llength $line] - 1}] levels for [llength $names] nodes"
        }
        set levels [lmap value [lrange $line 1 end] {
            switch -- [string index $value 0] {
                0 {expr 0.0}
                1 {expr 1.0}
                default {expr 0.5}
            }
        }]
        lappend rows [list [lindex $line 0] $levels]
    }
    if {![llength $names] || ![llength $rows]} {
        error "model: no event rows in $path"
    }
    return [list $names $rows]
}

# Event levels sampled at the times of the analog samples, as columns v(NAME_v); the band code's nodes are
# dband0 to dband2 and their columns code0_v to code2_v.
proc model::sample_events {data events} {
    lassign $events names rows
    set times [measure::column $data time]
    if {[lindex $rows 0 0] > [lindex $times 0]} {
        error "model: the first event comes after the first sample"
    }
    set count [llength $names]
    for {set k 0} {$k < $count} {incr k} {
        set column($k) {}
    }
    set index 0
    set last [expr {[llength $rows] - 1}]
    foreach t $times {
        while {$index < $last && [lindex $rows $index+1 0] <= $t} {
            incr index
        }
        set k 0
        foreach level [lindex $rows $index 1] {
            lappend column($k) $level
            incr k
        }
    }
    set k 0
    foreach name $names {
        dict set data v([string map {dband code} $name]_v) $column($k)
        incr k
    }
    return $data
}

# value of a column at a time, from the 1 ns samples
proc model::at {data name time} {
    variable sample
    set values [measure::column $data v($name)]
    set index [expr {round($time / $sample)}]
    if {$index < 0 || $index >= [llength $values]} {
        error "model: no sample of $name at [format %.3g $time] s"
    }
    return [lindex $values $index]
}

# The probes read logic levels as 0 and 1 V.
proc model::level {value} {
    return [expr {$value > 0.5}]
}

# register word or band code from its bit probes at a time
proc model::word {data prefix width time} {
    set value 0
    for {set bit 0} {$bit < $width} {incr bit} {
        set value [expr {$value | ([level [at $data $prefix${bit}_v $time]] << $bit)}]
    }
    return $value
}

# first time the lock flag is high, or "" if never
proc model::first_lock {data} {
    set time [measure::column $data time]
    foreach t $time value [measure::column $data v(lock_v)] {
        if {[level $value]} {
            return $t
        }
    }
    return ""
}

# Bands that a run visits between two times must hold measured curves at each named temperature of the card,
# since the card fills the others from their neighbours.
proc model::check_bands {data run from to names} {
    set visited {}
    foreach t [measure::column $data time] bit0 [measure::column $data v(code0_v)] \
            bit1 [measure::column $data v(code1_v)] bit2 [measure::column $data v(code2_v)] {
        if {$t < $from || $t > $to} continue
        set code [expr {[level $bit0] + 2 * [level $bit1] + 4 * [level $bit2]}]
        if {$code ni $visited} {
            lappend visited $code
        }
    }
    foreach name $names {
        foreach code $visited {
            if {$code ni [dict get $fit::measured $name]} {
                error "model: run $run visits band $code, which the line card holds only scaled at $name"
            }
        }
    }
    return [lsort -integer $visited]
}

# Register reads: STATUS, COUNT low and COUNT high at the end of each slot.
proc model::read_operations {start} {
    set operations {}
    foreach addr {2 3 4} offset {2.85e-6 2.9e-6 2.95e-6} {
        lappend operations [list [expr {$start + $offset}] $addr 0 0]
    }
    return $operations
}

proc model::read_slot {data start} {
    set values {}
    foreach offset {2.89e-6 2.94e-6 2.99e-6} {
        lappend values [word $data rdata 8 [expr {$start + $offset}]]
    }
    lassign $values status low high
    if {!(($status >> 3) & 1)} {
        error "model: the monitor window from [format %.3g $start] s did not finish"
    }
    return [dict create lock [expr {$status & 1}] cal_fail [expr {($status >> 1) & 1}] \
        flag [expr {($status >> 4) & 1}] count [expr {$low + 256 * ($high & 1)}]]
}

# Monitor run: lock at the reference duty, then one window a case. A case is {mode force}, where force is
# "", dead, high_k or low_k.
proc model::monitor_run {dir duty cases} {
    variable band_start
    variable frequency
    variable lock_wait
    variable slot
    variable monitor_step
    set operations {}
    set forces {}
    set start $lock_wait
    foreach case $cases {
        lassign $case mode force
        if {$force ne ""} {
            lappend forces [list $start $force 1] [list [expr {$start + $slot}] $force 0]
        }
        lappend operations [list [expr {$start + 50e-9}] 0 [expr {4 | $mode}] 1]
        lappend operations {*}[read_operations $start]
        set start [expr {$start + $slot}]
    }
    set run monitor[expr {round($duty * 1000)}]
    set data [simulate_run $dir $run [dict create frequency $frequency duty $duty stop $start \
        temp [env SIGNOFF_TEMP] operations $operations forces $forces step $monitor_step parts monitor]]
    check_bands $data $run $band_start $start [list [fit::temperature_name [env SIGNOFF_TEMP]]]
    set results {}
    set start $lock_wait
    foreach case $cases {
        if {![level [at $data lock_v [expr {$start + 50e-9}]]]} {
            error "model: no lock before the window of [join $case] at duty $duty"
        }
        lappend results [read_slot $data $start]
        set start [expr {$start + $slot}]
    }
    return $results
}

proc model::cold_run {dir frequency} {
    variable band_start
    variable cold_stop
    variable loop_step
    variable release
    set run cold[expr {round($frequency * 1e-6)}]
    set data [simulate_run $dir $run [dict create frequency $frequency duty 0.505 stop $cold_stop \
        temp [env SIGNOFF_TEMP] operations {} forces {} step $loop_step parts {}]]
    check_bands $data $run $band_start $cold_stop [list [fit::temperature_name [env SIGNOFF_TEMP]]]
    set first [first_lock $data]
    if {$first eq ""} {
        puts "note: no lock within [format %.1f [expr {$cold_stop * 1e6}]] us at [format %.0f [expr {$frequency * 1e-6}]] MHz"
        return [expr {($cold_stop - $release) * 1e6}]
    }
    return [expr {($first - $release) * 1e6}]
}

# Ramp from -40 to 125 C and back. The loop locks at the corner's temperature, as in the cold starts, and is
# then cooled to -40 C at four times the ramp's rate, so that the card needs no other band at -40 C than those
# of the ramp. Lock drops count from the first lock, and the phase error from the start of the ramp, except
# within the blanking time after each band step. The detector sees phase only to the resolution of the time
# steps at the crossings, so the figure adds it to the largest error it saw.
proc model::ramp_run {dir} {
    variable band_start
    variable resolution
    variable frequency
    variable lock_wait
    variable ramp_time
    variable cool_rate
    variable loop_step
    set own [env SIGNOFF_TEMP]
    set cooled [expr {$lock_wait + abs($own + 40.0) / $cool_rate}]
    set start [expr {$cooled + 0.5e-6}]
    set top [expr {$start + $ramp_time}]
    set stop [expr {$top + $ramp_time}]
    set temp "pwl(0 $own [format %.6g $lock_wait] $own [format %.6g $cooled] -40 [format %.6g $start] -40\
        [format %.6g $top] 125 [format %.6g $stop] -40)"
    set data [simulate_run $dir ramp [dict create frequency $frequency duty 0.505 stop $stop temp $temp \
        operations {} forces {} step $loop_step parts error]]
    check_bands $data ramp $band_start $lock_wait [list [fit::temperature_name $own]]
    set bands [check_bands $data ramp $lock_wait $stop {cold room hot}]
    set result [ramp_figures $data $start]
    puts "note: ramp: [dict get $result steps] band steps (bands [join $bands {, }]), largest phase error seen by the detector\
        [format %.1f [dict get $result worst]] ps"
    return [dict create drops [dict get $result drops] error_ps [expr {[dict get $result worst] + $resolution * 1e12}]]
}

# Falls of the lock flag from the first lock on, band steps, and the largest phase error from start on outside
# the blanking time after each band step.
proc model::ramp_figures {data start} {
    variable blank_time
    set first [first_lock $data]
    if {$first eq "" || $first > $start} {
        error "model: the ramp run did not lock before the ramp"
    }
    set drops 0
    set steps 0
    set worst 0.0
    set last_step -Inf
    set previous_lock 1
    set previous_code ""
    foreach t [measure::column $data time] lock [measure::column $data v(lock_v)] \
            bit0 [measure::column $data v(code0_v)] bit1 [measure::column $data v(code1_v)] \
            bit2 [measure::column $data v(code2_v)] error [measure::column $data v(error_ps)] {
        if {$t < $first} continue
        set lock [level $lock]
        if {$previous_lock && !$lock} {
            incr drops
        }
        set previous_lock $lock
        set code [expr {[level $bit0] + 2 * [level $bit1] + 4 * [level $bit2]}]
        if {$previous_code ne "" && $code != $previous_code} {
            incr steps
            set last_step $t
        }
        set previous_code $code
        if {$t >= $start && $t - $last_step > $blank_time} {
            set worst [expr {max($worst, abs($error))}]
        }
    }
    return [dict create drops $drops steps $steps worst $worst]
}

proc model::out_of_range_run {dir} {
    variable band_start
    variable out_of_range
    variable out_of_range_stop
    variable loop_step
    set read [expr {$out_of_range_stop - 100e-9}]
    set data [simulate_run $dir range [dict create frequency $out_of_range duty 0.505 stop $out_of_range_stop \
        temp [env SIGNOFF_TEMP] operations [list [list $read 2 0 0]] forces {} step $loop_step parts bus]]
    check_bands $data range $band_start $out_of_range_stop [list [fit::temperature_name [env SIGNOFF_TEMP]]]
    set status [word $data rdata 8 [expr {$out_of_range_stop - 20e-9}]]
    set locked [expr {[first_lock $data] ne ""}]
    return [dict create cal_fail [expr {($status >> 1) & 1}] lock $locked]
}

# STEP RESPONSE
# The loop of the model from a preset vctrl in one band, with no logic: band from sources, hold low and the
# detector enabled at enable, as bench loop drives its transistor deck. The reference may change its period
# at the first reference edge after enable. The run takes steps of step_resolution, so that the detector
# resolves a step of a few ps, and returns {time error} of each reference edge after enable, paired as
# loop::errors pairs the transistor taps. With points, the steady delays of the band that the caller held at a
# few vctrl points ({vctrl delay} pairs), the card is fitted on them and no ramp of the line bench is run.
# pump asks for the step's own pump gain (model::step_pump_gain), and flight is the line card's share of the
# delay by which the line's delay lags its control.
namespace eval model {
    variable step_resolution 0.5e-12

    # card and block figures of each band and preset already characterised in this process
    variable step_characterised {}
}

proc model::step_response {dir code vctrl enable stop {period_after ""} {points ""} {pump ""} {flight 0}} {
    variable card
    variable figures
    variable step_characterised
    if {$period_after ne "" && !($period_after > 0)} {
        error "model: the period after the step is $period_after s"
    }
    if {!($enable > 0 && $stop > $enable)} {
        error "model: the step response needs 0 < enable < stop, got $enable and $stop s"
    }
    set dir [file normalize $dir]
    file mkdir $dir

    # The card and block figures serve every vctrl of the band; the pole is taken at the first vctrl asked.
    set key [list [env SIGNOFF_CORNER] $code]
    if {[dict exists $step_characterised $key]} {
        lassign [dict get $step_characterised $key] card figures
    } else {
        set sub [file join $dir line]
        file mkdir $sub
        set file [open [fit::band_card $sub [env SIGNOFF_CORNER] $code $vctrl $points]]
        set card [read $file]
        close $file
        block_figures $dir
        dict set step_characterised $key [list $card $figures]
    }
    compile_line $dir
    if {$pump ne ""} {
        dict set figures pump_gain [step_pump_gain $dir $vctrl {*}$pump]
    }

    set deck [step_deck $dir $code $vctrl $enable $stop $period_after $flight]
    simulate $deck
    set data [measure::read_wrdata [file join $dir step.dat]]
    if {[catch {measure::tap_errors $data $enable} errors]} {
        error "model: step response: $errors"
    }
    return $errors
}

# PUMP GAIN OF A STEP
# The transistor pump's charge for a given ibias depends on the pulse width and on the pulses before it more
# than its DC current shows, so with pump, {ibias error count}, the step's pump gain comes from a run of the
# transistor converters, detector and pump at the model's reference with fb off by error at every edge and
# vctrl starting at the step's preset. The enable rises at a rising reference edge, as in the loop's decks,
# and the gain is the mean charge of the count compares after that edge against ibias times error, on the
# vctrl node capacitance that the model's pump drives.
proc model::step_pump_gain {dir vctrl ibias error count} {
    variable figures
    variable frequency
    if {!($ibias > 0) || $error == 0 || $count < 1} {
        error "model: no pump gain for ibias $ibias A, an error of $error s and $count compares"
    }
    set nodeset [file join $dir pfd pfd_nodeset.inc]
    if {![file exists $nodeset]} {
        error "model: no operating point of the pfd deck in [file dirname $nodeset]"
    }
    set saved [list $pfd::period $pfd::ibias]
    set pfd::period [expr {1.0 / $frequency}]
    set pfd::ibias $ibias
    set period $pfd::period
    set edges [expr {$count + 3}]
    set errors [lrepeat $edges [expr {$error / $period}]]
    set stop [expr {$pfd::start + $edges * $period}]
    set control "option rshunt=1e12\ntran [expr {$period / 50}] $stop\n"
    for {set k 1} {$k <= $count + 1} {incr k} {
        append control "meas tran level$k find v(vctrl) at=[expr {$pfd::start + ($k + 0.7) * $period}]\n"
    }
    set text [pfd::deck "* model bench: pump charge at a fixed error" $errors [expr {$pfd::start + $period}] $control]
    lassign $saved pfd::period pfd::ibias

    # hold stays low and vctrl starts at the preset, as in the loop's step
    if {![regsub -line {^vhold hold 0 .*$} $text "vhold hold 0 0" text]} {
        error "model: the pfd deck has no hold source"
    }
    set text [string map [list ".control\n" ".ic v(vctrl)=$vctrl\n.include $nodeset\n.control\n"] $text]
    set deck [file join $dir pump_step.sp]
    write $deck $text
    set log [simulate $deck]
    set levels {}
    for {set k 1} {$k <= $count + 1} {incr k} {
        lappend levels [value $log level$k]
    }
    set gain [pump_step_figure $levels [expr {$error > 0 ? 1 : -1}] \
        [expr {[dict get $figures loop_capacitance] / ($ibias * abs($error))}]]
    puts "note: the step's pump moves vctrl [join [lmap before [lrange $levels 0 end-1] after [lrange $levels 1 end] {
        format %.2f [expr {1e3 * ($after - $before)}]}] {, }] mV, [format %.3f $gain] x ibias"
    return $gain
}

# vctrl after the enable's edge and after each compare gives the charges. Every one must move vctrl the
# error's way (sign 1 for fb late, -1 for fb early), and scale turns their mean into the gain.
proc model::pump_step_figure {levels sign scale} {
    if {[llength $levels] < 2} {
        error "model: [llength $levels] vctrl levels of the pump run, two or more needed"
    }
    set total 0.0
    foreach before [lrange $levels 0 end-1] after [lrange $levels 1 end] {
        if {![string is double -strict $before] || ![string is double -strict $after]} {
            error "model: the pump run's vctrl levels $levels are not all numbers"
        }
        set change [expr {$sign * ($after - $before)}]
        if {!($change > 0)} {
            error "model: a compare of the pump run moved vctrl [format %.2f [expr {1e3 * $change}]] mV against the\
                   error"
        }
        set total [expr {$total + $change}]
    }
    return [expr {$scale * $total / ([llength $levels] - 1)}]
}

proc model::step_deck {dir code vctrl enable stop period_after {flight 0}} {
    variable root
    variable figures
    variable frequency
    variable step_resolution
    set period [expr {1.0 / $frequency}]
    set vcc [env SIGNOFF_VCC]
    set vdd [env SIGNOFF_VDD]
    set taps [join [lmap tap {0 1 2 3 4 5 6 7 8} {string cat t${tap}p " " t${tap}n}]]

    # reference phase, with the new period from the first edge after enable
    set phase "0 0"
    if {$period_after eq ""} {
        append phase " [format %.12g $stop] [format %.12g [expr {$stop / $period}]]"
    } else {
        set edge [expr {floor($enable / $period) + 1}]
        set at [expr {$edge * $period}]
        append phase " [format %.12g $at] [format %.12g $edge]"
        if {$stop > $at} {
            append phase " [format %.12g $stop] [format %.12g [expr {$edge + ($stop - $at) / $period_after}]]"
        }
    }

    set text "titdll behavioural model, step response in band $code\n"
    foreach block {converter detector pump wincomp} {
        append text ".include [file join $root model $block.sp]\n"
    }
    append text ".param [join [lmap key {converter_delay filter_delay gate_delay flop_delay reset_delay window_early
        window_late pump_edge hold_resistance loop_capacitance comparator_delay pump_gain} {
            format %s=%.6g $key [dict get $figures $key]}]]\n"
    lassign [line::bits $code] b0 b1 b2
    append text "
* SUPPLIES, REFERENCE PHASE AND TEMPERATURE
vvcc vcc 0 $vcc
vvdd vdd 0 $vdd
vphase phase 0 pwl($phase)
vtemp temp 0 [env SIGNOFF_TEMP]

* LINE
vband0 band0 0 $b0
vband1 band1 0 $b1
vband2 band2 0 $b2
nline phase vctrl band0 band1 band2 temp ibp $taps vmid vwlo vwhi vcc 0 line_fitted
[line_card 0.505 265 0]
+ flight = $flight

* CONVERTERS, DETECTOR, PUMP AND COMPARATOR
xconvert0 t0p t0n d0 converter_model
xconvert3 t3p t3n d3 converter_model
xconvert8 t8p t8n d8 converter_model
ainputs \[enable\] bench_inputs
.model bench_inputs d_source(input_file=\"step.vec\")
ahold hold bench_low
xdetector d0 d8 d3 enable up dn el harm wa wb refclk detector_model
xpump up dn hold vctrl vmid ibp vdd pump_model
xwincomp vctrl vwlo vwhi tlo thi wincomp_model
.ic v(vctrl)=$vctrl
.model bench_low d_pulldown

* Gear integration, as in the model's other decks
.options interp method=gear
.control
set num_threads=1
pre_osdi [file join $dir line.osdi]
tran [format %.6g $step_resolution] [format %.12g $stop] 0 [format %.6g $step_resolution]
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata [file join $dir step.dat] v(t0p) v(t0n) v(t8p) v(t8n) v(vctrl)
.endc
.end
"
    write [file join $dir step.vec] "0.000000000000e+00 0s\n[format %.12e $enable] 1s\n"
    set deck [file join $dir step.sp]
    write $deck $text
    return $deck
}

# SELF-TEST
# Known answers for the figure procedures on synthetic probe columns, with no simulation.
proc model::synthetic {count lock code word error} {
    set data [dict create time {}]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend data time [expr {$i * 1e-9}]
        dict lappend data v(lock_v) [expr {[{*}$lock $i] ? 1.0 : 0.0}]
        dict lappend data v(error_ps) [{*}$error $i]
        set value [{*}$code $i]
        foreach bit {0 1 2} {
            dict lappend data v(code${bit}_v) [expr {($value >> $bit) & 1 ? 1.0 : 0.0}]
        }
        set value [{*}$word $i]
        for {set bit 0} {$bit < 8} {incr bit} {
            dict lappend data v(rdata${bit}_v) [expr {($value >> $bit) & 1 ? 1.0 : 0.0}]
        }
    }
    return $data
}

proc model::selftest {} {
    set failures {}
    set count 0
    proc check {name got want} {
        upvar 1 failures failures count count
        incr count
        if {$got ne $want} {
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

    # lock from 100 ns, drops at 300 and 600 ns, band steps at 400 and 700 ns, errors of 30 ps at 450 ns and
    # 40 ps at 800 ns (both blanked), 12 ps at 650 ns and -17 ps at 950 ns
    set lock {apply {i {expr {$i >= 100 && !($i >= 300 && $i < 320) && !($i >= 600 && $i < 610)}}}}
    set code {apply {i {expr {$i < 400 ? 3 : ($i < 700 ? 4 : 5)}}}}
    set word {apply {i {expr {$i < 500 ? 0x1a : 0x185 & 0xff}}}}
    set error {apply {i {expr {$i == 450 ? 30.0 : ($i == 650 ? 12.0 : ($i == 800 ? 40.0 : ($i == 950 ? -17.0 : 0.0)))}}}}
    set data [synthetic 1000 $lock $code $word $error]
    set result [ramp_figures $data 200e-9]
    check drops [dict get $result drops] 2
    check steps [dict get $result steps] 2
    check worst [dict get $result worst] 17.0
    check first_lock [format %.4g [first_lock $data]] 1e-07
    check word-low [word $data rdata 8 200e-9] 26
    check word-high [word $data rdata 8 900e-9] 133
    check code [word $data code 3 750e-9] 5

    # the same error before the ramp start is not counted, and the larger one of either sign wins
    set error {apply {i {expr {$i == 150 ? 50.0 : ($i == 650 ? -21.0 : ($i == 950 ? 20.0 : 0.0))}}}}
    set result [ramp_figures [synthetic 1000 $lock $code $word $error] 200e-9]
    check worst-order [dict get $result worst] 21.0

    # monitor slot: STATUS 0x19 (flag, done, lock), COUNT 0x00 and 0x01 make 256 with the flag set
    set word {apply {i {expr {$i < 2920 ? 0x19 : ($i < 2970 ? 0x00 : 0x01)}}}}
    set slot [read_slot [synthetic 3000 $lock $code $word $error] 0]
    check slot-count [dict get $slot count] 256
    check slot-flag [dict get $slot flag] 1
    check slot-lock [dict get $slot lock] 1

    # events: eprint rows of two nodes sampled at 0 to 4 ns, with an unknown level read as 0.5
    set path [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] model_selftest_[pid].events]
    write $path "\n**** Results Data ****\n\nTime or Step\nlock\ndband2\n\n\n0.000000000e+00    0s    0s\n\
        1.500000000e-09    0s    1s\n2.000000000e-09    1s    1s\n3.200000000e-09    Uu    0s\n\n\n**** Messages ****\n"
    set events [read_events $path]
    check event-names [lindex $events 0] {lock dband2}
    check event-rows [llength [lindex $events 1]] 4
    set sampled [sample_events [dict create time {0 1e-9 2e-9 3e-9 4e-9}] $events]
    check event-lock [dict get $sampled v(lock_v)] {0.0 0.0 1.0 1.0 0.5}
    check event-code [dict get $sampled v(code2_v)] {0.0 0.0 1.0 1.0 0.0}

    # bands: codes 4, 2 and 3 from 100 ns on, checked against the bands measured at a temperature
    set saved $fit::measured
    set code {apply {i {expr {$i < 100 ? 0 : ($i < 400 ? 4 : ($i < 700 ? 2 : 3))}}}}
    set data [synthetic 1000 $lock $code $word $error]
    set fit::measured {room {2 3 4 7} cold {3 4}}
    check bands [check_bands $data test 100e-9 1e-6 room] {2 3 4}
    check bands-late [check_bands $data test 700e-9 1e-6 {room cold}] 3
    fails bands-scaled {check_bands $data test 100e-9 1e-6 {room cold}}
    fails bands-reset {check_bands $data test 0 1e-6 room}
    set fit::measured $saved

    # inputs that must fail: no lock, a window that did not finish, a missing column, a time past the end
    fails no-lock {ramp_figures [synthetic 100 {apply {i {expr 0}}} $code $word $error] 50e-9}
    fails late-lock {ramp_figures [synthetic 1000 $lock $code $word $error] 50e-9}
    set word {apply {i {expr {$i < 2920 ? 0x11 : 0}}}}
    fails not-done {read_slot [synthetic 3000 $lock $code $word $error] 0}
    fails missing {word [dict remove $data v(rdata3_v)] rdata 8 100e-9}
    fails past-end {at $data lock_v 2e-6}
    write $path "**** Results Data ****\nTime or Step\nlock\ndband2\n0.0 0s\n"
    fails events-short-row {read_events $path}
    write $path "**** Messages ****\n"
    fails events-none {read_events $path}
    file delete $path
    fails events-missing {read_events $path}
    fails events-late {sample_events [dict create time {0 1e-9}] {{lock} {{5e-10 {1.0}}}}}

    foreach failure $failures {
        puts "selftest failed: $failure"
    }
    puts "selftest: [expr {$count - [llength $failures]}] passed, [llength $failures] failed"
    return [expr {[llength $failures] == 0}]
}

# ENTRY
proc model::main {argv} {
    variable root
    variable cold_frequencies
    variable duties
    if {$argv eq "-selftest"} {
        if {![selftest]} {
            error "model: self-test failed"
        }
        return
    }
    if {[llength $argv]} {
        error "model: unknown arguments $argv"
    }
    set dir [file normalize [env SIGNOFF_DIR]]
    file mkdir $dir
    set begin [clock milliseconds]

    characterize $dir
    compile_line $dir
    compile_logic $dir

    # cold starts
    foreach frequency $cold_frequencies {
        set value [cold_run $dir $frequency]
        puts "note: lock at [format %.0f [expr {$frequency * 1e-6}]] MHz"
        puts "lock_us = [format %.3f $value]"
    }

    # monitor: clean modes and a dead output at 50.5 %, the sixteen stuck taps at both duties
    set stuck {}
    for {set tap 0} {$tap < 8} {incr tap} {
        lappend stuck [list 2 high_$tap] [list 2 low_$tap]
    }
    foreach duty $duties {
        set cases $stuck
        if {$duty == [lindex $duties 0]} {
            set cases [concat {{0 ""} {1 ""} {2 ""} {2 dead}} $stuck]
        }
        set results [monitor_run $dir $duty $cases]
        if {$duty == [lindex $duties 0]} {
            set clean [lrange $results 0 2]
            foreach result $clean name {count_1x count_2x count_4x} {
                puts "$name = [dict get $result count]"
            }
            puts "monitor_flag = [tcl::mathfunc::max {*}[lmap result $clean {dict get $result flag}]]"
            puts "note: dead output count [dict get [lindex $results 3] count]"
            puts "dead_output_flag = [dict get [lindex $results 3] flag]"
            set results [lrange $results 4 end]
        }
        foreach result $results case $stuck {
            puts "note: [lindex $case 1] at [format %.1f [expr {$duty * 100}]] % duty, count [dict get $result count]"
            puts "stuck_tap_flag = [dict get $result flag]"
        }
    }

    # ramp and out-of-range reference
    set ramp [ramp_run $dir]
    puts "ramp_lock_drops = [dict get $ramp drops]"
    puts "ramp_error_ps = [format %.1f [dict get $ramp error_ps]]"
    set range [out_of_range_run $dir]
    puts "out_of_range_cal_fail = [dict get $range cal_fail]"
    puts "out_of_range_lock = [dict get $range lock]"
    puts "note: [format %.0f [expr {([clock milliseconds] - $begin) / 1000.0}]] s in all"
}

if {[info script] eq $::argv0} {
    if {[catch {model::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
