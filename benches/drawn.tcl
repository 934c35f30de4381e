#!/usr/bin/env tclsh

namespace eval drawn {
    variable benches [file dirname [file normalize [info script]]]

    # converters of the reference, the feedback and the harmonic flop, and what each drives
    variable converter_taps {0 3 8}
    variable converter_load 30f
}
source [file join $drawn::benches combiner.tcl]
set combiner::title "drawn bench"

# CELLS
# The block comes from the netlist, and the bias and load blocks around it from the files that the header
# includes, so that only the block's own layout bears on the row.
proc drawn::subckts {} {
    set names [spice::subckts [spice::env SIGNOFF_NETLIST]]
    set header [spice::env SIGNOFF_HEADER]
    set file [open $header]
    set text [read $file]
    close $file
    foreach {line path} [regexp -all -inline -line -nocase {^\s*\.include\s+"?([^"\s]+)"?} $text] {
        if {[file exists $path]} {
            lappend names {*}[spice::subckts $path]
        }
    }
    return $names
}

proc drawn::check_cells {cells} {
    set names [subckts]
    foreach cell $cells {
        if {$cell ni $names} {
            error "drawn: the cell $cell is not in the netlist"
        }
    }
}

# LOADS
# Every port of the block carries what it drives in the top: a converter on t0, t3 and t8, a converter's input
# on every other tap, and outbuf and div8 on the output, with the monitor converter's input on div8. Each
# converter output drives its detector flip-flop and wire, taken as a capacitor. The search deck leaves div8
# out as the combiner bench does.
proc drawn::loads {kind} {
    variable converter_taps
    variable converter_load
    check_cells {line_combiner ireference banddac linebias c2c c2c_load outbuf div8}
    set text ""
    for {set tap 0} {$tap <= 8} {incr tap} {
        if {$tap in $converter_taps} {
            append text "xconverter_$tap t${tap}p t${tap}n converted$tap vcc vdd 0 c2c\n"
            append text "cconverted$tap converted$tap 0 $converter_load\n"
        } else {
            append text "xconverter_$tap t${tap}p t${tap}n vcc 0 c2c_load\n"
        }
    }
    append text "xoutbuf outp_c outn_c outp outn vcc 0 outbuf\ncloadp outp 0 150f\ncloadn outn 0 150f\n"
    if {$kind ne "search"} {
        append text "xdivider outp_c outn_c divp divn vcc 0 div8\nxmonitor divp divn vcc 0 c2c_load\n"
    }
    return $text
}

proc combiner::loads {kind} {
    return [drawn::loads $kind]
}

# FIGURES
# The lock point is searched as in the combiner bench, and the duty is read from its 4x run at the lock point.
proc drawn::figures {} {
    file mkdir [spice::env SIGNOFF_DIR]
    lassign [combiner::lock] code vctrl delay slope
    lassign [combiner::lock_run $code $vctrl $slope] lock vctrl
    lassign [combiner::output $lock] frequency duty
    return [dict create duty_pct $duty f4x_ghz $frequency delay_lock_ps [expr {1e12 * [dict get $lock delay]}] \
        lock_code $code lock_vctrl $vctrl]
}

proc drawn::main {argv} {
    if {[llength $argv]} {
        error "drawn: takes no arguments"
    }
    set result [figures]
    foreach name {duty_pct f4x_ghz delay_lock_ps lock_code lock_vctrl} {
        puts "$name = [format %.6g [dict get $result $name]]"
    }
    puts "search_runs = [dict get $combiner::run_counts search]"
    puts "final_runs = [dict get $combiner::run_counts final]"
    puts "op_retries = $spice::retries"
    puts "step_retries = $combiner::step_retries"
}

if {[info script] eq $::argv0} {
    if {[catch {drawn::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
