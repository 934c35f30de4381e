# The netlist that the benches simulate, from Magic's flat extraction of line_combiner. Magic extracts every MOS
# finger as a device of its own, so the block's MOS came out as 571 PSP instances where the schematic has 125
# devices; fingers that share gate, bulk, length and both diffusion nets are joined again, their widths and
# junction areas summed and ng counting them. Magic also keeps the body of every rppd as a node that only
# capacitors reach; the kit's rppd model already holds that capacitance, and the 82 such nodes slowed a line
# ramp by a third, so their capacitors go. Capacitors between real nets, resistors and HBTs pass unchanged.

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh layout/extraction.tcl EXTRACTED OUTPUT"
    exit 2
}
lassign $argv source target

proc value {text} {
    if {![regexp {^([0-9.eE+-]+)([a-zA-Z]*)$} $text -> number suffix]} {
        error "extraction: unreadable value $text"
    }
    set scale [dict create "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3]
    set suffix [string tolower $suffix]
    if {![dict exists $scale $suffix]} {
        error "extraction: unknown suffix in $text"
    }
    return [expr {$number * [dict get $scale $suffix]}]
}

set file [open $source]
set lines [split [read $file] \n]
close $file

# GROUPS
set order {}
set groups [dict create]
set kept {}
set fingers 0
foreach line $lines {
    if {[regexp -nocase {^\+} $line]} {
        error "extraction: continuation lines are not expected in $source"
    }
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] < 6 || ![string match -nocase x* [lindex $fields 0]] ||
            [lindex $fields 5] ni {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos}} {
        lappend kept $line
        continue
    }
    lassign $fields name drain gate source_net bulk model
    set parameters [dict create]
    foreach pair [lrange $fields 6 end] {
        if {![regexp {^([a-z_]+)=(\S+)$} $pair -> key text]} {
            error "extraction: unreadable parameter $pair on $name"
        }
        dict set parameters $key $text
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $parameters $key]} {
            error "extraction: $name has no $key"
        }
    }
    set ends [lsort [list $drain $source_net]]
    set key [list $model $gate $bulk [dict get $parameters l] {*}$ends]
    if {![dict exists $groups $key]} {
        lappend order $key
        dict set groups $key [dict create name $name drain $drain source $source_net w 0 ad 0 as 0 pd 0 ps 0 ng 0]
    }
    set group [dict get $groups $key]
    foreach field {w ad as pd ps} {
        dict set group $field [expr {[dict get $group $field] + [value [dict get $parameters $field]]}]
    }
    dict incr group ng
    dict set groups $key $group
    incr fingers
}

# RESISTOR BODIES
# A node on no device line and no port is a body node; its capacitors and its Magic tie to ground go.
set connected [dict create 0 1]
foreach line $kept {
    set fields [regexp -all -inline {\S+} $line]
    if {[string match -nocase .subckt* [lindex $fields 0]]} {
        foreach node [lrange $fields 2 end] {dict set connected $node 1}
    } elseif {[regexp -nocase {^x} [lindex $fields 0]]} {
        foreach node [lrange $fields 1 end] {
            if {[string first = $node] < 0} {dict set connected $node 1}
        }
    }
}
foreach key $order {
    lassign $key model gate bulk length drain source_net
    foreach node [list $gate $bulk $drain $source_net] {dict set connected $node 1}
}
set bodies [dict create]
set reduced {}
foreach line $kept {
    set fields [regexp -all -inline {\S+} $line]
    set element [string tolower [string index [lindex $fields 0] 0]]
    if {$element eq "c" || ($element eq "r" && [string match -nocase rfloat* [lindex $fields 0]])} {
        set loose [lmap node [lrange $fields 1 2] {expr {[dict exists $connected $node] ? [continue] : $node}}]
        if {[llength $loose]} {
            foreach node $loose {dict set bodies $node 1}
            continue
        }
    }
    lappend reduced $line
}
set kept $reduced

# OUTPUT
set out [open $target w]
set ends [lsearch -all -regexp $kept {^\.ends}]
if {[llength $ends] != 1} {
    error "extraction: $source holds [llength $ends] .ends lines, one expected"
}
set last [lindex $ends 0]
foreach line [lrange $kept 0 [expr {$last - 1}]] {
    puts $out $line
}
foreach key $order {
    set group [dict get $groups $key]
    lassign $key model gate bulk length
    puts $out [format "%s %s %s %s %s %s w=%.4gu l=%s ng=%d ad=%.5gp as=%.5gp pd=%.5gu ps=%.5gu pre_layout=0" \
        [dict get $group name] [dict get $group drain] $gate [dict get $group source] $bulk $model \
        [expr {[dict get $group w] * 1e6}] $length [dict get $group ng] \
        [expr {[dict get $group ad] * 1e12}] [expr {[dict get $group as] * 1e12}] \
        [expr {[dict get $group pd] * 1e6}] [expr {[dict get $group ps] * 1e6}]]
}
foreach line [lrange $kept $last end] {
    puts $out $line
}
close $out
puts "extraction: [llength $order] MOS instances from $fingers fingers, [dict size $bodies] resistor body nodes dropped, in $target"
