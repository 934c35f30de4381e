package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set circuits_dir [file join $here .. circuits]
set ideal_dir [file join $here cases ideal]

namespace eval netlist {
    # kit devices allowed in circuits/, besides the sg13g2_ standard cells
    variable kit_cells {npn13g2 rppd cap_cmim sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
    variable wire_cap_max 20e-15
    variable scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 mil 25.4e-6}
}

# PARSING

# Returns {line_number text} for each card, with comments removed and + lines
# joined to their card. Comment lines may sit between a card and its + lines.
proc netlist::cards {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line \r]
        if {[regexp {^\s*\*} $line]} {
            continue
        }
        regsub {;.*$} $line {} line
        regsub {\s\$(\s.*)?$} $line {} line
        regsub {(^|\s)//.*$} $line {} line
        set line [string trim $line]
        if {$line eq {}} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $cards] == 0} {
                lappend cards [list $number $line]
            } else {
                lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            }
            continue
        }
        lappend cards [list $number $line]
    }
    return $cards
}

# Splits a card into words, with each {expression} or 'expression' kept whole
# and "name = value" closed up to name=value.
proc netlist::words {text} {
    regsub -all {\s*=\s*} $text = text
    return [regexp -all -inline {(?:[^\s\{']|\{[^\}]*\}|'[^']*')+} $text]
}

proc netlist::value {word} {
    variable scale
    set word [string tolower $word]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpf])?[a-z]*$} \
            $word -> number suffix]} {
        return {}
    }
    if {$suffix eq {}} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scale $suffix]}]
}

# CHECKS

proc netlist::note {rule message} {
    upvar 1 findings findings file file number number
    lappend findings [list $file $number $rule $message]
}

# Returns the findings {file line rule text} of a set of netlists checked together,
# so an instance may use a subcircuit defined in any of them.
proc netlist::check {paths} {
    variable kit_cells
    variable wire_cap_max

    set findings {}
    set defined {}
    set instances {}
    foreach path $paths {
        set file [file tail $path]
        set open_subckts {}
        set in_control 0
        foreach card [cards $path] {
            lassign $card number text
            set words [words $text]
            set first [string tolower [lindex $words 0]]

            # control block
            if {$in_control} {
                if {$first eq ".endc"} {
                    set in_control 0
                } elseif {$first in {osdi pre_osdi codemodel pre_codemodel}} {
                    note compiled_model "$first loads a compiled model"
                }
                continue
            }
            if {[string index $first 0] eq "+"} {
                note continuation "continuation with no card before it"
                continue
            }

            # dot cards
            if {[string index $first 0] eq "."} {
                switch -- $first {
                    .subckt {
                        lappend open_subckts $number
                        lappend defined [string tolower [lindex $words 1]]
                    }
                    .ends {
                        if {[llength $open_subckts] == 0} {
                            note subckt ".ends with no open .subckt"
                        }
                        set open_subckts [lrange $open_subckts 0 end-1]
                    }
                    .model {
                        note model ".model [lindex $words 1] in a circuit file"
                    }
                    .osdi - .hdl {
                        note compiled_model "$first loads a Verilog-A model"
                    }
                    .include - .inc - .lib {
                        if {[regexp -nocase {\.(va|vams|osdi|cm|so|dll)["']?$} [lindex $words 1]]} {
                            note compiled_model "$first of a compiled or Verilog-A model"
                        }
                    }
                    .control {
                        set in_control 1
                    }
                }
                continue
            }

            # elements
            set name [lindex $words 0]
            switch -- [string index $first 0] {
                x {
                    set parameters {}
                    set positional {}
                    foreach word [lrange $words 1 end] {
                        if {[string tolower $word] eq "params:"} {
                            continue
                        }
                        if {[string first = $word] > 0} {
                            lappend parameters [string tolower [lindex [split $word =] 0]]
                        } else {
                            lappend positional $word
                        }
                    }
                    set cell [string tolower [lindex $positional end]]
                    if {"m" in $parameters} {
                        note multiplier "$name has m= on subcircuit $cell"
                    }
                    lappend instances [list $file $number $name $cell]
                }
                c {
                    set value {}
                    if {[llength $words] == 4} {
                        set value [value [lindex $words 3]]
                    }
                    if {![string match -nocase cw* $name]} {
                        note capacitor "$name is a plain capacitor and not a cw wire load"
                    } elseif {$value eq {} || $value <= 0 || $value > $wire_cap_max * (1 + 1e-9)} {
                        note capacitor "$name must be a plain value up to 20 fF, got\
                            [lrange $words 3 end]"
                    }
                }
                default {
                    note element "$name is not a kit device or a wire load"
                }
            }
        }
        if {$in_control} {
            note control ".control with no .endc"
        }
        foreach number $open_subckts {
            note subckt ".subckt with no .ends"
        }
    }

    # subcircuits used
    foreach instance $instances {
        lassign $instance file number name cell
        if {$cell ni $defined && $cell ni $kit_cells && ![string match sg13g2_* $cell]} {
            lappend findings [list $file $number unknown_cell \
                "$name uses $cell, neither a kit device nor defined in the set"]
        }
    }
    return $findings
}

proc netlist::rules {findings} {
    return [lmap finding $findings {list [lindex $finding 2] [lindex $finding 1]}]
}

# CHECKER CASES
# Each case holds one planted fault, given as {rule line}.

set expected {
    clean.sp            {}
    v_source.sp         {{element 9}}
    b_source.sp         {{element 10}}
    behavioural_cap.sp  {{capacitor 7}}
    plain_cap.sp        {{capacitor 7}}
    large_wire_cap.sp   {{capacitor 6}}
    own_subckt_m.sp     {{multiplier 12}}
    kit_m.sp            {{multiplier 5}}
    a_element.sp        {{element 6}}
    xspice_model.sp     {{model 8}}
    osdi.sp             {{compiled_model 2}}
    unterminated.sp     {{subckt 10}}
    unknown_cell.sp     {{unknown_cell 6}}
    resistor.sp         {{element 7}}
    chain.sp            {{unknown_cell 3} {unknown_cell 4}}
}

test ideal-1.0 {every case file has an expected result} -body {
    set files [lsort [lmap path [glob -nocomplain -directory $ideal_dir *.sp] {file tail $path}]]
    expr {$files eq [lsort [dict keys $expected]] ? "ok" : $files}
} -result ok

foreach {case result} $expected {
    test ideal-[file rootname $case] "checker on $case" -body {
        netlist::rules [netlist::check [list [file join $ideal_dir $case]]]
    } -result $result
}

test ideal-2.1 {wire load values} -body {
    lmap word {20f 20fF 2e-14 0.02p 5f 1u 1meg {{c0}}} {
        set value [netlist::value $word]
        if {$value eq {}} {
            string cat none
        } else {
            format %.6g $value
        }
    }
} -result {2e-14 2e-14 2e-14 2e-14 5e-15 1e-06 1e+06 none}

test ideal-2.2 {subcircuit defined in another file of the set} -body {
    set paths [list [file join $ideal_dir chain.sp] [file join $ideal_dir clean.sp]]
    netlist::rules [netlist::check $paths]
} -result {}

# CIRCUITS

set netlists [lsort [glob -nocomplain -types f -directory $circuits_dir *]]

test circuits-0 {circuits/ holds netlists to check} -body {
    llength $netlists
} -match regexp -result {^[1-9][0-9]*$}

if {[llength $netlists] > 0} {
    set findings [netlist::check $netlists]
    foreach path $netlists {
        set file [file tail $path]
        test circuits-$file "no ideal or behavioural element in $file" -body {
            join [lmap finding $findings {
                expr {[lindex $finding 0] eq $file ? [join $finding :] : [continue]}
            }] \n
        } -result {}
    }
}

cleanupTests
