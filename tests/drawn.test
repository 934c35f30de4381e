package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]

test drawn-0 {benches/drawn.tcl sources} -body {
    source [file join $here .. benches drawn.tcl]
    string cat ok
} -result ok

# A netlist file that holds only the named subcircuits stands in for the one that signoff writes, and a
# header includes a file of the bias and load blocks, as the configuration's spice include does.
proc netlist_with {cells} {
    set blocks {}
    foreach cell $cells {
        if {$cell ne "line_combiner"} {
            lappend blocks $cell
        }
    }
    set loads [makeFile [join [lmap cell $blocks {string cat ".subckt $cell a b\n.ends $cell"}] \n] loads.sp]
    set ::env(SIGNOFF_HEADER) [makeFile "* tt\n.include \"$loads\"" header.spice]
    set netlist [expr {"line_combiner" in $cells ? ".subckt line_combiner a b\n.ends line_combiner" : "* empty"}]
    set ::env(SIGNOFF_NETLIST) [makeFile $netlist netlist.spice]
}

# LOADS
test loads-1.1 {converters on t0, t3 and t8, converter inputs on the other taps, outbuf and div8} -setup {
    netlist_with {line_combiner ireference banddac linebias c2c c2c_load outbuf div8}
} -body {
    set lines [split [combiner::loads 4x] \n]
    list [lmap line [lsearch -all -inline $lines {x* c2c}] {lindex $line 1}] \
        [llength [lsearch -all $lines {x* c2c_load}]] [lsearch -inline $lines {xdivider *}] \
        [lsearch -inline $lines {xmonitor *}] [lsearch -inline $lines {xoutbuf *}]
} -result {{t0p t3p t8p} 7 {xdivider outp_c outn_c divp divn vcc 0 div8} {xmonitor divp divn vcc 0 c2c_load} {xoutbuf outp_c outn_c outp outn vcc 0 outbuf}}

test loads-1.2 {the search deck leaves div8 out} -setup {
    netlist_with {line_combiner ireference banddac linebias c2c c2c_load outbuf div8}
} -body {
    set lines [split [combiner::loads search] \n]
    list [llength [lsearch -all $lines {xdivider *}]] [llength [lsearch -all $lines {xmonitor *}]] \
        [llength [lsearch -all $lines {xconverter_*}]]
} -result {0 0 9}

test loads-2.1 {a netlist without the converter fails} -setup {
    netlist_with {line_combiner ireference banddac linebias c2c_load outbuf div8}
} -body {
    combiner::loads 4x
} -returnCodes error -result {drawn: the cell c2c is not in the netlist}

test loads-2.2 {a netlist without the block fails} -setup {
    netlist_with {ireference banddac linebias c2c c2c_load outbuf div8}
} -body {
    combiner::loads search
} -returnCodes error -result {drawn: the cell line_combiner is not in the netlist}

test main-2.1 {arguments are refused} -body {
    drawn::main extra
} -returnCodes error -result {drawn: takes no arguments}

cleanupTests
