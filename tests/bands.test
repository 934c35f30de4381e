package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases bands]
set env(SIGNOFF_VCC) 2.5
set env(SIGNOFF_VDD) 1.2

test bands-0 {benches/bands.tcl sources} -body {
    source [file join $here .. benches bands.tcl]
    string cat ok
} -result ok

proc record {code args} {
    return [dict create code $code {*}$args]
}

# VMID OF THE STATE
test vmid-1.1 {vmid from the state's .ic lines} -body {
    bands::state_vmid [file join $cases state.ic]
} -result 0.611702

test vmid-2.1 {a state without vmid fails} -body {
    bands::state_vmid [file join $cases state_without_vmid.ic]
} -returnCodes error -match glob -result {no vmid in *state_without_vmid.ic}

# BANDS OF A CORNER
# band is replaced by a stand-in whose vmid and result the test sets, so that the order of the runs and the
# vctrl of each can be read.
proc stand_in {vmids results} {
    set ::calls {}
    set ::vmids $vmids
    set ::results $results
    proc bands::band {dir code vctrl} {
        lappend ::calls [list $code $vctrl]
        set vmid [dict get $::vmids $code]
        set result [expr {[dict exists $::results $code] ? [dict get $::results $code] : "pass"}]
        if {$result eq "pass" && abs($vmid - $vctrl) > $bands::vmid_match} {
            set result away
        }
        return [dict create code $code vctrl $vctrl vmid $vmid result $result]
    }
    proc bands::netlist {} {
        return "the extraction's line view"
    }
}

test corner-1.1 {the first band runs again at its vmid, and the next bands start there} -setup {
    set saved_codes $bands::codes
    set bands::codes {0 1 2}
    stand_in {0 0.6117 1 0.6118 2 0.6116} {}
} -body {
    set records [bands::corner /tmp tt]
    list $::calls [lmap r $records {dict get $r result}]
} -cleanup {
    set bands::codes $saved_codes
} -result {{{0 0.6} {0 0.6117} {1 0.6117} {2 0.6118}} {pass pass pass}}

test corner-1.2 {a vmid below the start value is followed down} -setup {
    set saved_codes $bands::codes
    set bands::codes {0 1}
    stand_in {0 0.588 1 0.588} {}
} -body {
    bands::corner /tmp ff
    set ::calls
} -cleanup {
    set bands::codes $saved_codes
} -result {{0 0.6} {0 0.5880} {1 0.5880}}

test corner-1.3 {a failed band is kept and the next band still runs} -setup {
    set saved_codes $bands::codes
    set bands::codes {5 6 7}
    stand_in {5 0.6 6 0.6 7 0.6} {6 {failed: no operating point}}
} -body {
    set records [bands::corner /tmp ss]
    list [lmap r $records {dict get $r result}] [bands::print $records]
} -cleanup {
    set bands::codes $saved_codes
} -match glob -result {{pass {failed: no operating point} pass} 1}

test corner-2.1 {a vmid that keeps moving fails after three state runs} -setup {
    set saved_codes $bands::codes
    set bands::codes {0}
    stand_in {0 0.7} {}
    proc bands::band {dir code vctrl} {
        lappend ::calls [list $code $vctrl]
        return [dict create code $code vctrl $vctrl vmid [expr {$vctrl + 0.01}] result away]
    }
} -body {
    set record [lindex [bands::corner /tmp tt] 0]
    list [llength $::calls] [dict get $record result]
} -cleanup {
    set bands::codes $saved_codes
} -result {3 {failed: vmid at 0.6300 V after 3 state runs}}

# TABLES
test table-1.1 {a saved table loads back} -setup {
    set dir [makeDirectory bands_table]
    set loop::cpu {output 33.0 line_state 41.0}
} -body {
    set records [list [record 6 corner ss netlist "the schematic" vctrl 0.6117 vmid 0.6117 swing_mv 330.81 \
        pole_mhz 144.07 shunt 1e10 state_cpu_s 21.2 bias_cpu_s 11 result pass] \
        [record 7 corner ss vctrl 0.6117 result "failed: no operating point"]]
    bands::save $dir $records
    list [bands::load [file join $dir bands.tsv]] [bands::load_cpu [file join $dir cpu.tsv]]
} -cleanup {
    removeDirectory bands_table
} -result {{{corner ss code 6 netlist {the schematic} vctrl 0.6117 vmid 0.6117 swing_mv 330.8 pole_mhz 144.1 shunt 1e10 state_cpu_s 21.2 bias_cpu_s 11.0 result pass} {corner ss code 7 vctrl 0.6117 result {failed: no operating point}}} {output 33.0 line_state 41.0}}

test table-2.1 {another header fails} -body {
    bands::load [file join $cases wrong_header.tsv]
} -returnCodes error -match glob -result {*does not begin with the header of a bands table}

test table-2.2 {a short row fails} -body {
    bands::load [file join $cases short_row.tsv]
} -returnCodes error -match glob -result {*has a row of 12 fields*}

test table-2.3 {a row without a result fails} -body {
    bands::load [file join $cases no_result.tsv]
} -returnCodes error -match glob -result {*has a row without result*}

test table-2.4 {a garbled CPU line fails} -body {
    bands::load_cpu [file join $cases garbled_cpu.tsv]
} -returnCodes error -match glob -result {*has a garbled line: line_state	forty}

test table-2.5 {a missing table fails} -body {
    bands::load [file join $cases none.tsv]
} -returnCodes error -match glob -result {couldn't open*}

# REPORT
# The case holds tt with every band passed and ss with band 6 failed; ff has no run.
test report-1.1 {a failed band and a missing corner are counted} -setup {
    set target [makeFile {} bands.md]
} -body {
    bands::report $cases $target
} -cleanup {
    removeFile bands.md
} -result 9

test report-1.2 {the document counts and lists every band} -setup {
    set target [makeFile {} bands.md]
} -body {
    bands::report $cases $target
    set file [open $target]
    set text [read $file]
    close $file
    list [regexp {15 of 24 bands found an operating point, and 9 failed} $text] \
        [regexp -all -line {^\| (tt|ss|ff) \| [0-7] \|} $text] \
        [regexp -line {^\| ss \| 6 \| 0.6117 \| 0.6117 \| 330.8 \| - \| - \| - \| 30.0 \| 60.0 \| failed: line: no operating point} $text] \
        [regexp -all -line {^\| ff \| [0-7] \|.*\| failed: no table of the run \|$} $text] \
        [regexp -line {^\| tt \| 3 \| 0.6000 \| 0.6001 \| 310.0 \| 153.0 \| 160.0, 290.0 at 1.20 V \| 1e10 \| 23.0 \| 10.0 \| pass \|$} $text]
} -cleanup {
    removeFile bands.md
} -result {1 24 1 8 1}

test report-1.3 {run time: state and bias sums, the output state and the repeated states} -setup {
    set target [makeFile {} bands.md]
} -body {
    bands::report $cases $target
    set file [open $target]
    set text [read $file]
    close $file
    list [lindex [regexp -inline -line {^\| tt \| \d+ \| \d+ \| \d+ \| \d+ \| \d+ \|$} $text] 0] \
        [lindex [regexp -inline -line {^\| ss \| \d+ \| \d+ \| \d+ \| \d+ \| \d+ \|$} $text] 0]
} -cleanup {
    removeFile bands.md
} -result {{| tt | 188 | 80 | 40 | 12 | 320 |} {| ss | 240 | 144 | 45 | 0 | 429 |}}

test report-2.1 {a table of another corner counts as missing} -setup {
    set folder [makeDirectory bands_swapped]
    file mkdir [file join $folder tt spec bands tt]
    foreach name {bands.tsv cpu.tsv} {
        file copy [file join $cases ss spec bands ss $name] [file join $folder tt spec bands tt $name]
    }
    set target [makeFile {} bands.md]
} -body {
    bands::report $folder $target
} -cleanup {
    removeDirectory bands_swapped
    removeFile bands.md
} -result 24

test report-2.2 {the report entry wants a folder and a target} -body {
    bands::main report
} -returnCodes error -result {usage: tclsh benches/bands.tcl report FOLDER TARGET}

# BIAS DECK
# The bias deck first settles its own circuit from the state, and takes the node set from that run's end, not
# from the state. line::head and the simulation are stand-ins.
test bias-1.1 {the settling run comes first and its end state is the node set} -setup {
    set dir [makeDirectory bands_bias]
    set state [file join $dir state.ic]
    set file [open $state w]
    puts $file ".ic v(vmid) = 0.61"
    close $file
    rename line::head saved_head
    rename loop::simulate_line saved_simulate
    proc line::head {title code source} {
        return "$title\nvctl vctrl 0 $source\nvrefp srcp 0 2.1\nvrefn srcn 0 2.1"
    }
    set ::simulated {}
    proc loop::simulate_line {name deck} {
        lappend ::simulated $name [file tail $deck]
        set file [open [file join [file dirname $deck] bias6.settle.ic] w]
        puts $file ".ic v(vmid) = 0.6117\n.ic v(xdut.xlc.x754.t) = 0.2"
        close $file
    }
} -body {
    set deck [loop::bias_deck $dir 6 0.6117 bias6 $state]
    set file [open [file join $dir bias6.settle.sp]]
    set settle [read $file]
    close $file
    set file [open [file join $dir bias6.nodeset]]
    set nodeset [read $file]
    close $file
    list $::simulated [lindex [split $settle \n] 0] [regexp "\n.include [file join $dir state.ic]\n" $settle] \
        [regexp {\ntran 1e-10 2e-08 0 1e-10\nwrnodev } $settle] [regexp {\nvrefp srcp 0 2.2\n} $settle] \
        [string trim $nodeset] [file tail $deck]
} -cleanup {
    rename line::head {}
    rename loop::simulate_line {}
    rename saved_head line::head
    rename saved_simulate loop::simulate_line
    removeDirectory bands_bias
} -result {{bias bias6.settle.sp} {loop bench: line bias settling from the line state, band 6, vctrl 0.6117 V} 1 1 1 {.nodeset v(vmid) = 0.6117
.nodeset v(xdut.xlc.x754.t) = 0.2} bias6.sp}

cleanupTests
