#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] loop.tcl]

namespace eval bands {
    variable codes {0 1 2 3 4 5 6 7}

    # The first state run of a corner ramps vctrl to the nominal vmid, and every band runs at the vmid that the
    # last state run read. A band whose vmid lies further than vmid_match from its vctrl runs its state again.
    variable first_vctrl 0.6
    variable vmid_match 0.002
    variable vmid_tries 3

    variable fields {corner code netlist vctrl vmid swing_mv pole_mhz ibp_low_ua ibp_top_v ibp_high_ua shunt
        state_cpu_s bias_cpu_s result}
}

# One band as the loop bench prepares its lock band: the line state from the supply ramp, its end state with
# the output path's, and the bias run from that node set at a shunt of 10 Gohm or more. A band that fails keeps
# the figures it reached and the first line of its error.
proc bands::band {dir code vctrl} {
    set record [dict create code $code vctrl $vctrl]
    if {[catch {measure_band $dir $code $vctrl record} message]} {
        dict set record result "failed: [lindex [split $message \n] 0]"
    } elseif {![dict exists $record result]} {
        dict set record result pass
    }
    return $record
}

proc bands::measure_band {dir code vctrl name} {
    upvar 1 $name record
    set state [file join $dir state$code.ic]
    set before [dict get [cpu_seconds] line_state]
    set failed [catch {loop::simulate_line line_state [loop::line_state_deck $dir $code $vctrl state$code]} text]
    dict set record state_cpu_s [expr {[dict get [cpu_seconds] line_state] - $before}]
    if {$failed} {
        error $text
    }
    set swing [expr {[loop::env SIGNOFF_VCC] - [spice::value $text state_vsw]}]
    dict set record swing_mv [expr {1e3 * $swing}]
    dict set record vmid [state_vmid $state]
    if {$swing < 0.1} {
        error "the swing reference did not start in the supply ramp"
    }
    variable vmid_match
    if {abs([dict get $record vmid] - $vctrl) > $vmid_match} {
        dict set record result away
        return
    }

    loop::line_state_only $state [expr {$line::view_whole ? {} : [loop::output_state $dir]}]
    set served $line::shunt_served
    set line::shunt_served [expr {max($served, [lsearch -exact $line::shunts 1e10])}]
    set before [dict get [cpu_seconds] bias]
    set failed [catch {loop::simulate_line bias [loop::bias_deck $dir $code $vctrl bias$code $state]} text]
    dict set record bias_cpu_s [expr {[dict get [cpu_seconds] bias] - $before}]
    if {!$failed} {
        dict set record shunt [lindex $line::shunts $line::shunt_served]
    }
    set line::shunt_served $served
    if {$failed} {
        error $text
    }
    dict set record pole_mhz [expr {1e-6 * [spice::value $text bw_vmid]}]
    set ibp [loop::ibp_table $dir bias$code]
    dict set record ibp_low_ua [expr {1e6 * [lindex $ibp 1]}]
    dict set record ibp_top_v [lindex $ibp end-1]
    dict set record ibp_high_ua [expr {1e6 * [lindex $ibp end]}]
}

proc bands::cpu_seconds {} {
    set spent $loop::cpu
    foreach name {line_state bias} {
        if {![dict exists $spent $name]} {
            dict set spent $name 0.0
        }
    }
    return $spent
}

proc bands::state_vmid {path} {
    set file [open $path]
    set text [read $file]
    close $file
    if {![regexp -line {^\.ic\s+v\(vmid\)\s*=\s*(\S+)} $text -> volts] || ![string is double -strict $volts]} {
        error "no vmid in $path"
    }
    return $volts
}

# Every band runs, and one that fails keeps its figures so far and its reason.
proc bands::corner {dir corner} {
    variable codes
    variable first_vctrl
    variable vmid_tries
    set line::fixed_period $loop::period
    set records {}
    set vctrl $first_vctrl
    foreach code $codes {
        for {set try 1} {1} {incr try} {
            set record [band $dir $code $vctrl]
            if {[dict get $record result] ne "away"} {
                break
            }
            set vmid [dict get $record vmid]
            if {$try == $vmid_tries} {
                dict set record result "failed: vmid at [format %.4f $vmid] V after $try state runs"
                break
            }
            puts "note: the state of band $code ramped to [format %.4f $vctrl] V ended with vmid at\
                  [format %.4f $vmid] V, so it runs again at vmid"
            set vctrl [format %.4f $vmid]
        }
        if {[dict get $record result] ne "pass"} {
            puts "note: band $code [dict get $record result]"
        }
        dict set record corner $corner
        dict set record netlist [netlist]
        if {[dict exists $record vmid]} {
            set vctrl [format %.4f [dict get $record vmid]]
        }
        lappend records $record
    }
    return $records
}

# RESULTS
proc bands::format_value {name record} {
    if {![dict exists $record $name]} {
        return -
    }
    set value [dict get $record $name]
    switch -- $name {
        vctrl - vmid {return [format %.4f $value]}
        ibp_top_v {return [format %.2f $value]}
        swing_mv - pole_mhz - ibp_low_ua - ibp_high_ua {return [format %.1f $value]}
        state_cpu_s - bias_cpu_s {return [format %.1f $value]}
        shunt {return [string map {e+ e} [format %.0e $value]]}
        default {return [string map {\t " " \n " "} $value]}
    }
}

proc bands::save {dir records} {
    variable fields
    set file [open [file join $dir bands.tsv] w]
    puts $file [join $fields \t]
    foreach record $records {
        puts $file [join [lmap name $fields {format_value $name $record}] \t]
    }
    close $file
    set file [open [file join $dir cpu.tsv] w]
    dict for {name seconds} $loop::cpu {
        puts $file "$name\t[format %.1f $seconds]"
    }
    close $file
}

proc bands::load {path} {
    variable fields
    set file [open $path]
    set lines [split [string trim [read $file]] \n]
    close $file
    if {[lindex $lines 0] ne [join $fields \t]} {
        error "$path does not begin with the header of a bands table"
    }
    set records {}
    foreach line [lrange $lines 1 end] {
        set values [split $line \t]
        if {[llength $values] != [llength $fields]} {
            error "$path has a row of [llength $values] fields: $line"
        }
        set record [dict create]
        foreach name $fields value $values {
            if {$value ne "-"} {
                dict set record $name $value
            }
        }
        foreach name {corner code result} {
            if {![dict exists $record $name]} {
                error "$path has a row without $name: $line"
            }
        }
        lappend records $record
    }
    return $records
}

proc bands::load_cpu {path} {
    set file [open $path]
    set lines [split [string trim [read $file]] \n]
    close $file
    set spent [dict create]
    foreach line $lines {
        lassign [split $line \t] name seconds
        if {$name eq "" || ![string is double -strict $seconds]} {
            error "$path has a garbled line: $line"
        }
        dict set spent $name $seconds
    }
    return $spent
}

proc bands::netlist {} {
    line::view
    if {!$line::view_whole} {
        return "the extraction's line view of line_combiner and the schematics of the other blocks"
    }
    if {[info exists ::env(TITDLL_LINE_WHOLE)] && $::env(TITDLL_LINE_WHOLE)} {
        return "the whole extracted line_combiner and the schematics of the other blocks"
    }
    return "the schematics of every block"
}

proc bands::print {records} {
    set failures 0
    foreach record $records {
        set code [dict get $record code]
        set passed [expr {[dict get $record result] eq "pass"}]
        puts "band${code}_operating_point = $passed"
        foreach name {vctrl vmid swing_mv pole_mhz state_cpu_s bias_cpu_s} {
            if {[dict exists $record $name]} {
                puts "band${code}_$name = [format_value $name $record]"
            }
        }
        if {!$passed} {
            incr failures
        }
    }
    puts "bands_failed = $failures"
    return $failures
}

# REPORT
# Each corner's run leaves its tables in build/bands/CORNER. A corner without them counts its eight bands as
# failed, and so does a table that holds other bands or another corner.
proc bands::report {folder target} {
    variable codes
    set rows {}
    set times {}
    foreach corner {tt ss ff} {
        set run [file join $folder $corner spec bands $corner]
        set failed [catch {
            set records [load [file join $run bands.tsv]]
            set spent [load_cpu [file join $run cpu.tsv]]
            if {[lmap record $records {dict get $record code}] ne $codes ||
                    [lsort -unique [lmap record $records {dict get $record corner}]] ne $corner} {
                error "[file join $run bands.tsv] does not hold bands $codes at $corner"
            }
        } message]
        if {$failed} {
            puts "note: $message"
            foreach code $codes {
                lappend rows [dict create corner $corner code $code result "failed: no table of the run"]
            }
            continue
        }
        lappend rows {*}$records
        lappend times $corner $records $spent
    }
    set file [open $target w]
    puts -nonewline $file [document $rows $times]
    close $file
    return [llength [lmap record $rows {expr {[dict get $record result] eq "pass" ? [continue] : 1}}]]
}

proc bands::document {rows times} {
    set failures [llength [lmap record $rows {expr {[dict get $record result] eq "pass" ? [continue] : 1}}]]
    set netlists [lsort -unique [lmap record $rows {expr {[dict exists $record netlist] ?
        [dict get $record netlist] : [continue]}}]]
    set text "# Operating points of every band

Written by `tclsh benches/bands.tcl report build/bands doc/results/bands.md`, which `make bands` runs after\
`signoff sim benches/bands.toml bands --corner CORNER --out build/bands/CORNER` at tt, ss and ff.

Every band at every corner runs the two decks with which the loop bench prepares its lock band\
(`loop::line_state_deck` and `loop::bias_deck` in `benches/loop.tcl`). The line with its loads ramps up from\
zero supplies in 1 µs, its end state is joined with the output path's, and the bias run settles for 20 ns from\
that state before its operating point, the pump bias sweep over vctrl and the bandwidth from vctrl to the load\
gates at vmid. The sweep steps vctrl by 50 mV from 0 V up to vdd, and its top point is given.[expr {[llength $netlists] ? " The line decks held [join $netlists { and }]." : ""}] vctrl is the corner's vmid as the state run reads\
it, and a band whose state ended more than 2 mV from its vctrl ran again at vmid. The loop bench runs its lock\
band at the vctrl that puts the line 10 ps short of one period instead, near its lock point. A band passes when its swing reference starts and the bias run finds an operating point\
with every figure.

[expr {[llength $rows] - $failures}] of [llength $rows] bands found an operating point, and $failures failed.

| Corner | Band | vctrl (V) | vmid (V) | Swing (mV) | Bandwidth at vmid (MHz) | ibp at 0 V, at the top (µA) |\
Shunt (ohm) | State CPU (s) | Bias CPU (s) | Result |
|---|---|---|---|---|---|---|---|---|---|---|
"
    foreach record $rows {
        set cells [list [dict get $record corner] [dict get $record code]]
        foreach name {vctrl vmid swing_mv pole_mhz} {
            lappend cells [format_value $name $record]
        }
        if {[dict exists $record ibp_high_ua]} {
            lappend cells "[format_value ibp_low_ua $record], [format_value ibp_high_ua $record] at\
                [format_value ibp_top_v $record] V"
        } else {
            lappend cells -
        }
        foreach name {shunt state_cpu_s bias_cpu_s result} {
            lappend cells [string map {| /} [format_value $name $record]]
        }
        append text "| [join $cells { | }] |\n"
    }
    append text "
## Run time

CPU seconds of each corner's run, as the bench counts them. The output path's state runs once a corner, and a\
state that ended away from vmid counts under repeated states.

| Corner | State runs | Bias runs | Output path state | Repeated states | All |
|---|---|---|---|---|---|
"
    foreach {corner records spent} $times {
        set state 0.0
        set bias 0.0
        foreach record $records {
            set state [expr {$state + ([dict exists $record state_cpu_s] ? [dict get $record state_cpu_s] : 0)}]
            set bias [expr {$bias + ([dict exists $record bias_cpu_s] ? [dict get $record bias_cpu_s] : 0)}]
        }
        set all [tcl::mathop::+ 0 {*}[dict values $spent]]
        set output [expr {[dict exists $spent output] ? [dict get $spent output] : 0}]
        set repeated [expr {max(0, ([dict exists $spent line_state] ? [dict get $spent line_state] : 0) - $state)}]
        append text "| $corner | [format %.0f $state] | [format %.0f $bias] | [format %.0f $output] |\
            [format %.0f $repeated] | [format %.0f $all] |\n"
    }
    return $text
}

# ENTRIES
proc bands::main {argv} {
    variable codes
    if {[lindex $argv 0] eq "report"} {
        if {[llength $argv] != 3} {
            error "usage: tclsh benches/bands.tcl report FOLDER TARGET"
        }
        set failures [report {*}[lrange $argv 1 2]]
        puts "bands_failed = $failures"
        return [expr {$failures > 0}]
    }
    if {[info exists ::env(TITDLL_BANDS)] && $::env(TITDLL_BANDS) ne ""} {
        set codes $::env(TITDLL_BANDS)
    }
    set dir [loop::env SIGNOFF_DIR]
    file mkdir $dir
    set records [corner $dir [loop::env SIGNOFF_CORNER]]
    save $dir $records
    set failures [print $records]
    dict for {name seconds} $loop::cpu {
        puts "cpu_${name}_s = [format %.0f $seconds]"
    }
    return [expr {$failures > 0}]
}

if {[info script] eq $::argv0} {
    if {[catch {bands::main $argv} failed]} {
        puts stderr $failed
        exit 1
    }
    exit $failed
}
