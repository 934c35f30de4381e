set here [file dirname [file normalize [info script]]]
set tclsh [info nameofexecutable]

# Scratch files of the tests go to their own folder, not the work tree
set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $base titdll-tests-[pid]]
file mkdir $scratch

set passed 0
set failed 0
set skipped 0
set broken {}

set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    lappend broken "no test files in $here"
}

# RUN EACH FILE
# Each file runs in its own tclsh, so one that cannot be sourced stops only itself.
foreach path $files {
    set name [file tail $path]
    set channel [open |[list $tclsh $path -tmpdir $scratch {*}$argv 2>@1] r]
    set output [read $channel]
    set exit_failed [catch {close $channel} message]
    puts -nonewline $output
    flush stdout

    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output \
            -> total file_passed file_skipped file_failed]} {
        lappend broken "$name: could not be sourced or stopped before its totals"
        continue
    }
    incr passed $file_passed
    incr skipped $file_skipped
    incr failed $file_failed
    if {$exit_failed} {
        lappend broken "$name: exited with an error ($message)"
    }
}

file delete -force $scratch

# SUMMARY
# A file that stops before its totals counts as one failure.
foreach line $broken {
    puts "ERROR $line"
    incr failed
}
set summary "$passed passed, $failed failed"
if {$skipped > 0} {
    append summary ", $skipped skipped"
}
puts $summary
exit [expr {$failed > 0}]
