#!/usr/bin/env tclsh

namespace eval flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners {slow fast}
    variable figures {setup_slack_ns hold_slack_ns electrical_violations cells cell_area_um2 area_um2}
}

# The run folder: the signoff run's, or build/flow/run without one
proc flow::folder {} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set dir [file join $root build flow run]
    }
    file mkdir $dir
    return $dir
}

proc flow::read_text {path} {
    if {![file isfile $path]} {
        error "flow: no report $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc flow::run {log args} {
    if {[catch {exec {*}$args > $log 2>@1} message]} {
        error "flow: [lindex $args 0] failed, see $log: $message"
    }
}

# REPORT PARSERS
# The router prints a count after every iteration, and the last one stands.
proc flow::route_violations {text} {
    set count ""
    foreach line [split $text \n] {
        if {[string first "Number of violations" $line] < 0} {
            continue
        }
        if {![regexp {Number of violations = (\d+)\.$} [string trim $line] -> count]} {
            error "flow: unparsed router line: $line"
        }
    }
    if {$count eq ""} {
        error "flow: the router log holds no violation count"
    }
    if {[string first "Complete detail routing" $text] < 0} {
        error "flow: the router log does not finish"
    }
    return $count
}

# Every line of a corner's report is a figure that appears exactly once. An infinite slack means that
# nothing was constrained.
proc flow::corner_figures {text} {
    variable figures
    set result [dict create]
    foreach line [split [string trim $text] \n] {
        if {![regexp {^(\w+) = (-?\d+(?:\.\d+)?)$} [string trim $line] -> name value]} {
            error "flow: unparsed report line: $line"
        }
        if {$name ni $figures || [dict exists $result $name]} {
            error "flow: unexpected figure $name"
        }
        dict set result $name $value
    }
    foreach name $figures {
        if {![dict exists $result $name]} {
            error "flow: the report has no $name"
        }
    }
    foreach name {setup_slack_ns hold_slack_ns} {
        if {abs([dict get $result $name]) > 1000.0} {
            error "flow: $name of [dict get $result $name] means no constrained path"
        }
    }
    return $result
}

# The least (slack) or the most (violations) of a figure over every corner
proc flow::worst {reports name direction} {
    variable corners
    set worst ""
    foreach corner $corners {
        if {![dict exists $reports $corner $name]} {
            error "flow: no $name at the $corner corner"
        }
        set value [dict get $reports $corner $name]
        if {$worst eq "" || ($direction eq "min" && $value < $worst) || ($direction eq "max" && $value > $worst)} {
            set worst $value
        }
    }
    return $worst
}

# FLOW
proc flow::main {} {
    variable root
    variable corners
    set dir [folder]
    set begin [clock milliseconds]

    # Every run starts from an empty work folder, so no stale result can stand in for a failed step.
    set work [file join $root build flow orfs]
    file delete -force $work
    file mkdir $work
    set ::env(TITDLL_ROOT) $root
    run [file join $dir orfs.log] make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work NUM_CORES=1 finish
    set base [list ihp-sg13g2 titdll_logic base]
    set violations [route_violations [read_text [file join $work logs {*}$base 5_2_route.log]]]

    # TIMING AT EACH CORNER
    set ::env(PLATFORM_DIR) [file join $::env(FLOW_HOME) platforms ihp-sg13g2]
    set ::env(FLOW_RESULTS) [file join $work results {*}$base]
    set reports [dict create]
    foreach corner $corners {
        set report [file join $dir timing_$corner.rpt]
        file delete $report
        set ::env(FLOW_CORNER) $corner
        set ::env(FLOW_REPORT) $report
        run [file join $dir timing_$corner.log] openroad -no_init -threads 1 -exit [file join $root flow timing.tcl]
        dict set reports $corner [corner_figures [read_text $report]]
    }

    # FIGURES
    puts "route_violations = $violations"
    puts "setup_slack_ns = [worst $reports setup_slack_ns min]"
    puts "hold_slack_ns = [worst $reports hold_slack_ns min]"
    puts "electrical_violations = [worst $reports electrical_violations max]"
    foreach corner $corners {
        puts "setup_slack_${corner}_ns = [dict get $reports $corner setup_slack_ns]"
        puts "hold_slack_${corner}_ns = [dict get $reports $corner hold_slack_ns]"
    }
    foreach name {cells cell_area_um2 area_um2} {
        puts "$name = [dict get $reports slow $name]"
    }
    puts "wall_s = [expr {([clock milliseconds] - $begin) / 1000.0}]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main} message]} {
        puts stderr $message
        exit 1
    }
}
