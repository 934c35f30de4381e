package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set tclsh [info nameofexecutable]
set cases [file join $here cases layout]

proc reduce {source} {
    global root tclsh
    set target [file join [tcltest::temporaryDirectory] reduced.spice]
    exec $tclsh [file join $root layout extraction.tcl] $source $target
    set file [open $target]
    set text [read $file]
    close $file
    return $text
}

proc write_case {name text} {
    set path [file join [tcltest::temporaryDirectory] $name]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

# JOINED FINGERS
test fingers_joined {fingers with the same nets and length, either way round, become one device} -body {
    set text [reduce [file join $cases fingers.spice]]
    regexp -line {^X0 .*$} $text line
    set line
} -result {X0 a g gnd gnd sg13_hv_nmos w=4u l=1u ng=2 ad=0.58p as=0.76p pd=3.58u ps=4.76u pre_layout=0}

test other_lengths_apart {a finger of another length or other nets stays a device of its own} -body {
    set text [reduce [file join $cases fingers.spice]]
    list [regexp -line {^X2 b g gnd gnd sg13_hv_nmos w=2u l=1u ng=1 } $text] \
        [regexp -line {^X3 a g gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 } $text] [regexp -line {^X1 } $text]
} -result {1 1 0}

test others_pass {resistors, HBTs and capacitors between real nets pass unchanged} -body {
    set text [reduce [file join $cases fingers.spice]]
    list [regexp -line {^X4 vdd a b gnd rppd l=3.46u w=1u$} $text] \
        [regexp -line {^X5 a b gnd gnd npn13g2 nx=1$} $text] [regexp -line {^Cw0 a b 1e-15$} $text]
} -result {1 1 1}

# RESISTOR BODIES
test body_dropped {a node that only capacitors reach loses its capacitors and its tie} -body {
    set text [reduce [file join $cases fingers.spice]]
    list [regexp {net_1_2} $text] [regexp -line {^\.ends block$} $text]
} -result {0 1}

# FAILURES
test unreadable_value {a value that is not a number stops the run} -body {
    reduce [write_case bad.spice ".subckt b a g gnd\nX0 a g gnd gnd sg13_hv_nmos ad=0.38p pd=2.38u as=0.38q ps=2.38u w=2u l=1u\n.ends b\n"]
} -returnCodes error -match glob -result {*unknown suffix*}

test missing_width {a finger without its width stops the run} -body {
    reduce [write_case nowidth.spice ".subckt b a g gnd\nX0 a g gnd gnd sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u l=1u\n.ends b\n"]
} -returnCodes error -match glob -result {*has no w*}

test no_ends {a netlist without its .ends stops the run} -body {
    reduce [write_case noends.spice ".subckt b a g gnd\nX0 a g gnd gnd sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u\n"]
} -returnCodes error -match glob -result {*.ends*}

foreach name {reduced.spice bad.spice nowidth.spice noends.spice} {
    file delete [file join [tcltest::temporaryDirectory] $name]
}
cleanupTests
