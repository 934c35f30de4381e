#!/usr/bin/env tclsh

namespace eval logic {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Every case of tests/logic/logic_tb.sv. A case that fails stays in this list.
    variable cases {
        cold_760 cold_800 cold_840 cold_800_hot cold_800_cold
        cold_760_rc_high cold_760_rc_low cold_840_rc_high cold_840_rc_low
        fail_slow_line fail_fast_line fail_aliased_line harmonic_1400 harm_after_search lock_timeout
        dr13_770_rc_low inward_code0_locked inward_code7_locked range_alarm_code7
        drift_up drift_down_blanking holdoff_spacing loss_of_lock harm_after_lock
        monitor_modes mode_change_count dead_output fast_output
        reset_in_lock band_override override_skips_search
    }
}

# The run folder: the signoff run's, or build/<bench> without one. benches/reset.tcl shares these procedures.
proc logic::folder {{bench logic}} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set dir [file join $root build $bench]
    }
    file mkdir $dir
    return $dir
}

proc logic::sources {} {
    variable root
    set files [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
    if {[llength $files] == 0} {
        error "logic: no RTL in [file join $root rtl]"
    }
    return $files
}

proc logic::run {log args} {
    if {[catch {exec {*}$args > $log 2>@1} message]} {
        error "logic: [lindex $args 0] failed, see $log: $message"
    }
}

# BUILD
# The RTL is linted with every warning on before the bench is built, and a warning stops the bench.
proc logic::build {dir} {
    variable root
    set rtl [sources]
    run [file join $dir lint.log] verilator --lint-only -Wall --top-module titdll_logic {*}$rtl
    run [file join $dir build.log] verilator --binary --timing --no-sched-zero-delay -j 1 \
        -Wno-fatal -Wno-lint -Wno-style --top-module logic_tb -Mdir [file join $dir obj] -o logic_tb \
        [file join $root tests logic logic_tb.sv] {*}$rtl
    set binary [file join $dir obj logic_tb]
    if {![file executable $binary]} {
        error "logic: the build left no $binary"
    }
    return $binary
}

# CASES
# Returns pass, fail or missing. A case that crashes or prints no verdict is missing.
proc logic::run_case {dir binary name} {
    set log [file join $dir $name.log]
    set crashed [catch {exec $binary +case=$name > $log 2>@1}]
    set file [open $log]
    set text [read $file]
    close $file
    if {[regexp -line "^case $name: (pass|fail)" $text -> verdict] && !$crashed} {
        return $verdict
    }
    return missing
}

proc logic::main {} {
    variable cases
    set dir [folder]
    set begin [clock milliseconds]
    set binary [build $dir]

    set failed {}
    set missing {}
    foreach name $cases {
        set verdict [run_case $dir $binary $name]
        switch $verdict {
            fail {lappend failed $name}
            missing {lappend missing $name}
        }
    }

    if {[llength $failed] > 0} {
        puts "note: failed cases: [join $failed {, }]"
    }
    puts "note: [format %.0f [expr {([clock milliseconds] - $begin) / 1000.0}]] s including the build"
    puts "failures = [expr {[llength $failed] + [llength $missing]}]"
    puts "cases = [expr {[llength $cases] - [llength $missing]}]"
    if {[llength $missing] > 0} {
        error "logic: no verdict from [join $missing {, }]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main} message]} {
        puts stderr $message
        exit 1
    }
}
