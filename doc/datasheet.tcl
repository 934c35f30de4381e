#!/usr/bin/env tclsh
# Writes doc/datasheet.md from doc/datasheet.in.md and the results block of README.md from the folders of one
# whole sign-off run: tclsh doc/datasheet.tcl COMMIT [RUNS [OUT]], with RUNS build/signoff by default. With OUT
# both files are written there instead, the README from a copy of the project's.

package require json

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {tt ss ff}

    # Where each row's figures come from, by row, else by bench
    variable sources {
        lock_tt "settling run"
        lock_corners "settling run"
        lock_start_error "settling run"
        static_phase_error "transistor cycles, extraction"
        dj_3g2 "transistor cycles, extraction"
        power_4x "transistor cycles, extraction"
        loop_count_4x "transistor cycles, extraction"
        loop_correction_sign "transistor cycles, extraction"
        model_agreement "0.1-period transistor cycles, extraction, against the model"
        rj_3g2 "estimate from simulated sensitivities and device noise, extraction"
        ripple_dj "transistors, extraction"
        bandwidth "open-loop estimate K · I_cp · f_ref / (2π C) from the extraction's loop gain"
        bandwidth_window "open-loop estimate K · I_cp / (2π C D) from the extraction's loop gain"
    }
    # Figures of the benches that no row judges, printed beside the rows: bench, figure, what it is, source.
    # They are read from the runs without mismatch.
    variable extras {
        line floor_v "highest vctrl below the window under which a band does not pass its reference (V)" "extraction"
        loop lock_code "band of lock at 800 MHz" "band search, extraction"
        loop lock_vctrl "vctrl of lock at 800 MHz (V)" "lock band curve, extraction"
        loop settle_correction_pct "correction a cycle from a tenth of a period (%)" "settling run"
        loop correction_pct "correction a cycle from 10 ps (%)" "transistor cycles, extraction"
        loop tenth_correction_pct "correction a cycle from a tenth of a period (%)" "transistor cycles, extraction"
        loop model_correction_pct "correction a cycle from a tenth of a period (%)" "model"
        loop model_pump_gain "pump gain of the model's step, from the detector and pump at the step's start" "schematic"
        loop step_sequence_difference_pct "largest difference of the two error sequences from a tenth of a period, share of the step (%)" "transistor cycles against the model"
        combiner duty_pct "3.2 GHz duty without mismatch, line at T - 8 ps and T + 8 ps (%)" "extraction"
        combiner duty_1x_pct "0.8 GHz duty without mismatch (%)" "extraction"
        combiner tap_duty_t8_pct "duty of t8 without mismatch (%)" "extraction"
        noise rj_line_ps "random jitter of the line stages (ps rms)" "estimate"
        noise rj_bias_ps "random jitter of the line bias (ps rms)" "estimate"
        noise rj_pump_ps "random jitter of the pump, upper bound (ps rms)" "estimate"
        noise loop_bw_mhz "loop bandwidth at the noise bench's lock point (MHz)" "loop gain from the extraction"
        bandwidth closed_code "band of the closed-loop bandwidth run" "band search, extraction"
        bandwidth closed_correction_pct "correction a cycle of the closed loop's answer from its peak, one-exponential fit (%)" "closed transistor loop, extraction"
        bandwidth closed_pump_ua "charge on vctrl over the phase error it corrects, closed loop (uA)" "closed transistor loop, extraction"
        flow cells "cells of the routed logic" "routed netlist"
        flow area_um2 "area of the routed logic (um2)" "routed netlist"
    }
    # benches without corners, which run once under tt
    variable single {flow logic reset}
    variable bench_sources {
        line "extraction"
        combiner "extraction"
        drawn "extraction"
        fit "loop gain from the extraction"
        bandwidth "closed transistor loop, extraction"
        pfd "schematic"
        divider "schematic"
        comparator "schematic"
        model "model"
        logic "RTL"
        reset "RTL"
        flow "routed netlist"
        noise "estimate, extraction"
        ripple "extraction"
    }
}

proc datasheet::read_text {path} {
    if {![file exists $path]} {
        error "datasheet: $path is missing"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc datasheet::write_text {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# SPECIFICATION ROWS
# The [[spec]] tables of a configuration and of the files it includes, as a list of dicts in file order.
# Only single-line values are read, which is how every row of the project is written.
proc datasheet::parse_value {text} {
    set text [string trim $text]
    if {[regexp {^"(.*)"$} $text -> inner]} {
        return $inner
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        return [lmap item [split $inner ,] {string trim [string trim $item] {"}}]
    }
    return $text
}

proc datasheet::spec_rows {config} {
    variable root
    set rows {}
    set row {}
    set text [read_text [file join $root $config]]
    foreach line [split $text \n] {
        if {[regexp {^\s*include\s*=\s*"([^"]+)"} $line -> included]} {
            lappend rows {*}[spec_rows $included]
            continue
        }
        if {[regexp {^\s*\[} $line]} {
            if {[dict size $row]} {
                lappend rows $row
            }
            set row {}
            if {[regexp {^\s*\[\[spec\]\]} $line]} {
                set row [dict create table spec]
            }
            continue
        }
        if {[dict size $row] && [regexp {^\s*(\w+)\s*=\s*(.*)$} $line -> key value]} {
            dict set row $key [parse_value $value]
        }
    }
    if {[dict size $row]} {
        lappend rows $row
    }
    return $rows
}

# RUN FOLDERS
# values.csv of a run: row -> list of {where value}
proc datasheet::values {dir} {
    set values [dict create]
    set lines [split [string trim [read_text [file join $dir spec values.csv]]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "datasheet: unexpected header in [file join $dir spec values.csv]"
    }
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            error "datasheet: unparsed line in values.csv: $line"
        }
        dict lappend values [lindex $fields 0] [list [lindex $fields 1] [lindex $fields 2]]
    }
    return $values
}

proc datasheet::report {dir} {
    return [json::json2dict [read_text [file join $dir report.json]]]
}

# Spec items of the report by row name: {status text}
proc datasheet::items {report} {
    set items [dict create]
    if {![dict exists $report checks spec items]} {
        error "datasheet: the report has no spec check"
    }
    foreach item [dict get $report checks spec items] {
        dict set items [dict get $item name] [list [dict get $item status] [dict get $item text]]
    }
    return $items
}

# The output of each bench run: run.log of a deck, command.log of a command
proc datasheet::run_logs {dir} {
    return [lsort [glob -nocomplain -directory [file join $dir spec] */*/run.log */*/command.log]]
}

# Every "name = number" line of each bench run: {bench where} -> {name value ...}
proc datasheet::run_figures {dir} {
    set figures [dict create]
    foreach log [run_logs $dir] {
        set where [file tail [file dirname $log]]
        set bench [file tail [file dirname [file dirname $log]]]
        set found {}
        foreach line [split [read_text $log] \n] {
            if {[regexp {^\s*([A-Za-z]\w*)\s*=\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $line -> name value]} {
                dict set found $name $value
            }
        }
        dict set figures [list $bench $where] $found
    }
    return $figures
}

# Wall minutes of each bench run, from the start of its command to its log's last write
proc datasheet::run_minutes {dir} {
    set minutes [dict create]
    foreach log [run_logs $dir] {
        set command $log.cmd
        set where [file tail [file dirname $log]]
        set bench [file tail [file dirname [file dirname $log]]]
        if {![file exists $command]} {
            error "datasheet: $command is missing, so the run's start time is not known"
        }
        set span [expr {([file mtime $log] - [file mtime $command]) / 60.0}]
        dict set minutes $bench $where $span
    }
    return $minutes
}

proc datasheet::pending {} {
    variable root
    set rows {}
    foreach line [split [read_text [file join $root signoff pending]] \n] {
        if {[regexp {^(\S+)\s+(.+)$} $line -> key reason]} {
            lappend rows [list $key $reason]
        }
    }
    return $rows
}

# FORMATTING
proc datasheet::number {value} {
    if {abs($value) >= 1000} {
        return [format %.0f $value]
    }
    return [format %.5g $value]
}

proc datasheet::limit {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "≥ [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "≤ [dict get $row max]"
    }
    if {[dict exists $row min] && [dict exists $row max] && [dict get $row min] == [dict get $row max]} {
        return "= [dict get $row min]"
    }
    return [join $parts ", "]
}

proc datasheet::corner_of {where} {
    variable corners
    foreach corner $corners {
        if {[string match $corner* $where]} {
            return $corner
        }
    }
    return $where
}

# min, typ and max over corners and samples; typ is the tt value, or the range of the tt samples
proc datasheet::spread {entries} {
    set all [lmap entry $entries {lindex $entry 1}]
    set typical [lmap entry $entries {
        if {[corner_of [lindex $entry 0]] ne "tt"} continue
        lindex $entry 1
    }]
    set low [tcl::mathfunc::min {*}$all]
    set high [tcl::mathfunc::max {*}$all]
    if {[llength $typical] == 0} {
        set typ "–"
    } elseif {[llength $typical] == 1} {
        set typ [number [lindex $typical 0]]
    } else {
        set typ [number [tcl::mathfunc::min {*}$typical]]
        set most [number [tcl::mathfunc::max {*}$typical]]
        if {$most ne $typ} {
            append typ " to $most"
        }
    }
    return [list [number $low] $typ [number $high]]
}

proc datasheet::source {row} {
    variable sources
    variable bench_sources
    set name [dict get $row name]
    if {[dict exists $sources $name]} {
        return [dict get $sources $name]
    }
    set bench [lindex [split [dict get $row figure] .] 0]
    if {[dict exists $bench_sources $bench]} {
        return [dict get $bench_sources $bench]
    }
    return "layout"
}

# Whether every value lies within the row's bounds
proc datasheet::within {row entries} {
    foreach entry $entries {
        set value [lindex $entry 1]
        if {([dict exists $row min] && $value < [dict get $row min]) ||
                ([dict exists $row max] && $value > [dict get $row max])} {
            return 0
        }
    }
    return 1
}

# The report judges no stretch row, so a stretch row is held to its bounds here.
proc datasheet::status {row items pending config {entries {}}} {
    set name [dict get $row name]
    set stretch [expr {[dict exists $row stretch] && [dict get $row stretch] eq "true"}]
    if {$stretch && ![dict exists $items $name]} {
        if {![llength $entries]} {
            return "not run (stretch)"
        }
        return [expr {[within $row $entries] ? "met (stretch)" : "unmet (stretch)"}]
    }
    if {![dict exists $items $name]} {
        return "not run"
    }
    lassign [dict get $items $name] status text
    set listed 0
    foreach entry $pending {
        if {[string match [lindex $entry 0] $config:spec:$name]} {
            set listed 1
        }
    }
    if {$stretch} {
        return [expr {$status eq "pass" ? "met (stretch)" : "unmet (stretch)"}]
    }
    switch -- $status {
        pass {return met}
        default {return [expr {$listed ? "unmet, pending" : "unmet"}]}
    }
}

# A row's figure from the run logs of its bench, where values.csv holds none because a run gave no value: the
# values found as {where value}, and the count of runs without one. A row with samples reads its sample runs.
proc datasheet::logged {row figures} {
    lassign [split [dict get $row figure] .] bench name
    set entries {}
    set missing 0
    dict for {key found} $figures {
        lassign $key run where
        if {$run ne $bench || ([dict exists $row samples] != [string match *_sample_* $where])} {
            continue
        }
        if {[dict exists $found $name]} {
            lappend entries [list $where [dict get $found $name]]
        } else {
            incr missing
        }
    }
    return [list $entries $missing]
}

# The results table of both configurations
proc datasheet::results {runs} {
    set pending [pending]
    set table "| Row | Limit | Min | Typ (tt) | Max | Unit | Source | Status |\n"
    append table "|---|---|---|---|---|---|---|---|\n"
    foreach {config file} {line_combiner signoff/line_combiner.toml titdll signoff/titdll.toml} {
        set dir [file join $runs $config]
        set values [values $dir]
        set items [items [report $dir]]
        set figures [run_figures $dir]
        foreach row [spec_rows $file] {
            set name [dict get $row name]
            set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
            set entries {}
            set missing 0
            if {[dict exists $values $name]} {
                set entries [dict get $values $name]
            } else {
                lassign [logged $row $figures] entries missing
            }
            if {[llength $entries]} {
                lassign [spread $entries] low typ high
            } else {
                lassign {"no value" "no value" "no value"} low typ high
            }
            set status [status $row $items $pending $config $entries]
            if {$missing} {
                append status ", $missing of [expr {$missing + [llength $entries]}] runs without a value"
            }
            set about [expr {[dict exists $row about] ? [dict get $row about] : $name}]
            append table "| $about (`$name`) | [limit $row] | $low | $typ | $high | $unit |\
                [source $row] | $status |\n"
        }
    }
    return $table
}

proc datasheet::extra_table {runs} {
    variable extras
    variable corners
    variable single
    set figures [run_figures [file join $runs titdll]]
    set table "| Figure | tt | ss | ff | Bench, source |\n|---|---|---|---|---|\n"
    foreach {bench name about source} $extras {
        set cells {}
        foreach corner $corners {
            set key [list $bench $corner]
            if {[dict exists $figures $key $name]} {
                lappend cells [number [dict get $figures $key $name]]
            } elseif {$bench in $single && $corner ne "tt"} {
                lappend cells "–"
            } else {
                lappend cells "no value"
            }
        }
        append table "| $about (`$bench.$name`) | [join $cells { | }] | $bench, $source |\n"
    }
    return $table
}

proc datasheet::runtime {runs} {
    set table "| Bench | a run at tt | all runs | runs |\n|---|---|---|---|\n"
    foreach config {titdll line_combiner} {
        set minutes [run_minutes [file join $runs $config]]
        foreach bench [lsort [dict keys $minutes]] {
            set total 0.0
            set typical {}
            dict for {where span} [dict get $minutes $bench] {
                set total [expr {$total + $span}]
                if {$where eq "tt"} {
                    set typical [format %.1f $span]
                }
            }
            if {$typical eq ""} {
                set typical "–"
            }
            append table "| $bench | $typical | [format %.1f $total] | [dict size [dict get $minutes $bench]] |\n"
        }
    }
    return $table
}

proc datasheet::verdicts {runs} {
    set lines {}
    foreach config {line_combiner titdll} {
        set report [report [file join $runs $config]]
        set faults {}
        if {[dict exists $report checks faults items]} {
            foreach item [dict get $report checks faults items] {
                lappend faults "[dict get $item name] [expr {[dict get $item status] eq "pass" ? "caught" : "not caught"}]"
            }
        }
        set line "`signoff run signoff/$config.toml` ended SIGNOFF [dict get $report verdict]"
        if {[llength $faults]} {
            append line ", with its planted faults: [join $faults {, }]"
        }
        lappend lines "- $line."
    }
    return [join $lines \n]
}

proc datasheet::pending_table {} {
    set table "| Key | Reason |\n|---|---|\n"
    foreach entry [pending] {
        append table "| `[lindex $entry 0]` | [string map {| /} [lindex $entry 1]] |\n"
    }
    return $table
}

proc datasheet::main {argv} {
    variable root
    if {[llength $argv] < 1 || [llength $argv] > 3} {
        error "usage: tclsh doc/datasheet.tcl COMMIT \[RUNS \[OUT\]\]"
    }
    lassign $argv commit runs out
    if {$runs eq ""} {
        set runs [file join $root build signoff]
    }
    set datasheet [file join $root doc datasheet.md]
    set readme_path [file join $root README.md]
    if {$out ne ""} {
        file mkdir $out
        set datasheet [file join $out datasheet.md]
        set readme_path [file join $out README.md]
    }
    set map [list @COMMIT@ $commit @VERDICTS@ [verdicts $runs] @RESULTS@ [results $runs] @EXTRAS@ [extra_table $runs] \
        @RUNTIME@ [runtime $runs] @PENDING@ [pending_table]]

    set generated "<!-- Generated by doc/datasheet.tcl from the sign-off run of $commit; edit doc/datasheet.in.md. -->\n"
    write_text $datasheet \
        $generated[string map $map [read_text [file join $root doc datasheet.in.md]]]

    set readme [read_text [file join $root README.md]]
    set begin "<!-- results: generated by doc/datasheet.tcl -->"
    set end "<!-- results end -->"
    set first [string first $begin $readme]
    set last [string first $end $readme]
    if {$first < 0 || $last < $first} {
        error "datasheet: README.md has no results block"
    }
    set block "$begin\n[string map $map [read_text [file join $root doc readme_results.in.md]]]"
    write_text $readme_path \
        [string range $readme 0 [expr {$first - 1}]]$block[string range $readme $last end]
}

if {[info script] eq $::argv0} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
