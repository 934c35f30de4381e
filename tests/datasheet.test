package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]

test datasheet-0 {doc/datasheet.tcl sources} -body {
    source [file join $here .. doc datasheet.tcl]
    string cat ok
} -result ok

# A run folder as signoff leaves it: report.json, spec/values.csv and the benches' run logs
proc run_folder {base config verdict values {items {}} {logs {}}} {
    set dir [file join $base $config]
    file mkdir [file join $dir spec]
    set file [open [file join $dir spec values.csv] w]
    puts $file "row,where,value,unit,netlist"
    foreach line $values {
        puts $file $line
    }
    close $file
    set entries [lmap {name status} $items {string cat "{\"name\": \"$name\", \"status\": \"$status\", \"text\": \"\"}"}]
    set file [open [file join $dir report.json] w]
    puts $file "{\"verdict\": \"$verdict\", \"checks\": {\"spec\": {\"items\": \[[join $entries ,]\]},\
        \"faults\": {\"items\": \[{\"name\": \"planted\", \"status\": \"pass\", \"text\": \"\"}\]}}}"
    close $file
    foreach {bench where text} $logs {
        set run [file join $dir spec $bench $where]
        file mkdir $run
        # a deck's run writes run.log, a command's command.log
        set log [expr {$bench in {divider comparator drawn} ? "run.log" : "command.log"}]
        set file [open [file join $run $log.cmd] w]
        puts $file "tclsh benches/$bench.tcl"
        close $file
        file mtime [file join $run $log.cmd] 1000000
        set file [open [file join $run $log] w]
        puts $file $text
        close $file
        file mtime [file join $run $log] 1000150
    }
    return $dir
}

# SPREAD
test spread-1.1 {min, tt and max over corners, in either order} -body {
    list [datasheet::spread {{tt 47.5887} {ss 45.5633} {ff 48.2514}}] \
        [datasheet::spread {{ff 48.2514} {ss 45.5633} {tt 47.5887}}]
} -result {{45.563 47.589 48.251} {45.563 47.589 48.251}}

test spread-1.2 {samples at tt give a range as typical} -body {
    datasheet::spread {{tt/1 41.19} {tt/2 46.0} {ss/1 36.33}}
} -result {36.33 {41.19 to 46} 46}

test spread-1.3 {a row without a tt value has no typical} -body {
    datasheet::spread {{ss 4.84} {ff 18.2}}
} -result {4.84 – 18.2}

# LIMIT AND STATUS
test limit-1.1 {min, max and equal bounds} -body {
    list [datasheet::limit {min 45 max 55}] [datasheet::limit {max 20}] [datasheet::limit {min 40 max 40}]
} -result {{≥ 45, ≤ 55} {≤ 20} {= 40}}

test status-1.1 {a failing row on the pending list reads unmet, pending} -body {
    set pending {{titdll:spec:duty_3g2* reason}}
    set items [dict create duty_3g2 {fail x} out_1x {pass x} ripple_dj {fail x}]
    list [datasheet::status {name duty_3g2} $items $pending titdll] \
        [datasheet::status {name out_1x} $items $pending titdll] \
        [datasheet::status {name ripple_dj stretch true} $items $pending titdll] \
        [datasheet::status {name rj_3g2} $items $pending titdll]
} -result {{unmet, pending} met {unmet (stretch)} {not run}}

test status-1.2 {a stretch row that the report does not judge is held to its bounds here} -body {
    set row {name ripple_dj max 10 stretch true}
    list [datasheet::status $row {} {} titdll {{tt 2.0} {ss 2.6}}] \
        [datasheet::status $row {} {} titdll {{tt 2.0} {ss 10.5}}] [datasheet::status $row {} {} titdll {}]
} -result {{met (stretch)} {unmet (stretch)} {not run (stretch)}}

test logged-1.1 {a row with samples reads its sample runs and counts those without a value} -body {
    set figures [dict create {combiner tt} {duty_pct 46.8} {combiner tt_sample_1} {duty_pct 41.2} \
        {combiner ss_sample_2} {duty_pct 36.3} {combiner tt_sample_6} {lock_found 0} {loop tt} {duty_pct 1}]
    datasheet::logged {figure combiner.duty_pct samples 6} $figures
} -result {{{tt_sample_1 41.2} {ss_sample_2 36.3}} 1}

test logged-1.2 {a row without samples reads the runs without mismatch} -body {
    set figures [dict create {combiner tt} {duty_pct 46.8} {combiner tt_sample_1} {duty_pct 41.2}]
    datasheet::logged {figure combiner.duty_pct} $figures
} -result {{{tt 46.8}} 0}

# SPECIFICATION ROWS
test rows-1.1 {rows of the configuration and of its locked include, with their bounds} -body {
    set rows [datasheet::spec_rows signoff/titdll.toml]
    set duty [lsearch -inline -index 3 $rows duty_3g2]
    list [expr {[llength $rows] > 40}] [dict get $duty min] [dict get $duty max] [dict get $duty samples] \
        [dict get $duty corners]
} -result {1 45 55 6 {tt ss ff}}

# RUN FOLDERS
test values-1.1 {values.csv read by row} -setup {
    set base [makeDirectory runs1]
    run_folder $base titdll OPEN {duty_3g2,tt/1,41.2,%,layout duty_3g2,ss/1,36.3,%,layout}
} -body {
    dict get [datasheet::values [file join $base titdll]] duty_3g2
} -cleanup {
    removeDirectory runs1
} -result {{tt/1 41.2} {ss/1 36.3}}

test values-1.2 {a garbled value fails} -setup {
    set base [makeDirectory runs2]
    run_folder $base titdll OPEN {duty_3g2,tt,forty,%,layout}
} -body {
    datasheet::values [file join $base titdll]
} -cleanup {
    removeDirectory runs2
} -returnCodes error -match glob -result {*unparsed line*}

test values-1.3 {a missing values.csv fails} -setup {
    set base [makeDirectory runs3]
} -body {
    datasheet::values [file join $base titdll]
} -cleanup {
    removeDirectory runs3
} -returnCodes error -match glob -result {*values.csv is missing}

test figures-1.1 {figures and minutes of a bench run} -setup {
    set base [makeDirectory runs4]
    run_folder $base titdll OPEN {} {} {loop tt "note: start\nstatic_error_ps = 4.31\ncount = 40\nnot = a number"}
} -body {
    list [datasheet::run_figures [file join $base titdll]] [datasheet::run_minutes [file join $base titdll]]
} -cleanup {
    removeDirectory runs4
} -result {{{loop tt} {static_error_ps 4.31 count 40}} {loop {tt 2.5}}}

test extras-1.1 {figures that no row judges, by corner, from the runs without mismatch} -setup {
    set base [makeDirectory runs7]
    run_folder $base titdll OPEN {} {} {loop tt "lock_code = 3" loop ss "lock_code = 5" \
        combiner tt "duty_pct = 46.84" combiner tt_sample_1 "duty_pct = 41.19" flow tt "cells = 743"}
} -body {
    set table [datasheet::extra_table $base]
    list [regexp {\(`loop.lock_code`\) \| 3 \| 5 \| no value \|} $table] \
        [regexp {\(`combiner.duty_pct`\) \| 46.84 \| no value \| no value \|} $table] \
        [regexp {\(`flow.cells`\) \| 743 \| – \| – \|} $table] \
        [regexp {\(`noise.rj_pump_ps`\) \| no value \| no value \| no value \|} $table]
} -cleanup {
    removeDirectory runs7
} -result {1 1 1 1}

# WHOLE
test main-1.1 {both files from two run folders, every row in the table} -setup {
    set base [makeDirectory runs5]
    set out [makeDirectory out5]
    run_folder $base line_combiner PASS {duty_3g2_drawn,tt,47.5887,%,layout duty_3g2_drawn,ss,45.5633,%,layout \
        duty_3g2_drawn,ff,48.2514,%,layout} {duty_3g2_drawn pass} {drawn tt "duty = 47.5887"}
    run_folder $base titdll OPEN {divider_4g,ss,31.9992,,schematic divider_4g,tt,31.9993,,schematic} \
        {divider_4g pass} {divider tt "ratio_4g = 31.9993"}
} -body {
    datasheet::main [list abc1234 $base $out]
    set file [open [file join $out datasheet.md]]
    set text [read $file]
    close $file
    set file [open [file join $out README.md]]
    set readme [read $file]
    close $file
    list [regexp {Generated by doc/datasheet.tcl from the sign-off run of abc1234} $text] \
        [regexp {\(`divider_4g`\) \| ≥ 31.99, ≤ 32.01 \| 31.999 \| 31.999 \| 31.999 \|  \| schematic \| met \|} $text] \
        [regexp {\(`duty_3g2_drawn`\) \| ≥ 45, ≤ 55 \| 45.563 \| 47.589 \| 48.251 \| % \| extraction \| met \|} $text] \
        [regexp {\(`rj_3g2`\) [^\n]* no value [^\n]* not run \|} $text] \
        [regexp {SIGNOFF OPEN, with its planted faults: planted caught} $text] \
        [regexp {\| divider \| 2.5 \| 2.5 \| 1 \|} $readme] [regexp {<!-- results end -->} $readme]
} -cleanup {
    removeDirectory runs5
    removeDirectory out5
} -result {1 1 1 1 1 1 1}

test main-1.2 {a run folder without a report fails} -setup {
    set base [makeDirectory runs6]
    set out [makeDirectory out6]
    run_folder $base titdll OPEN {}
} -body {
    datasheet::main [list abc1234 $base $out]
} -cleanup {
    removeDirectory runs6
    removeDirectory out6
} -returnCodes error -match glob -result {*report.json is missing}

cleanupTests
