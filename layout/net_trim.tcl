if {[llength $argv] != 3} {
    puts stderr "usage: tclsh layout/net_trim.tcl NETLIST TRIMS FF_PER_UM"
    exit 2
}
lassign $argv path old slope

# NET LOADS
source [file join [file dirname [info script]] pair_loads.tcl]
lassign [pair_loads $path {^(xcomb_.+)[pn]$} net_trim] total between

# KINDS
# Each side of a net carries its total capacitance plus that to its partner, since the pair swings
# differentially. Every side of one kind (buffer, mux, shifted mux, pulse, shifted pulse, OR, shifted OR)
# is made up to the heaviest of its kind by a dead end on its trunk.
set kinds [dict create]
foreach net [lsort [dict keys $total]] {
    if {![regexp {^xcomb_(([abcpq])[0-9]+(l?))([pn])$} $net -> stem letter shifted side]} continue
    if {![dict exists $between xcomb_$stem]} {
        error "net_trim: no capacitance between ${stem}p and ${stem}n"
    }
    set kind [string map {a ac c ac} $letter]$shifted
    dict set kinds $kind [string range $net 6 end] [expr {[dict get $total $net] + [dict get $between xcomb_$stem]}]
}

# TRIMS
# The target is the heaviest load of the kind without its trim, so that a trim that came out too long is
# cut back rather than followed by every other net of its kind.
set new {}
dict for {kind loads} $kinds {
    set bare [dict create]
    dict for {net load} $loads {
        set trim [expr {[dict exists $old $net] ? [dict get $old $net] : 0.0}]
        dict set bare $net [expr {$load - $trim * $slope}]
    }
    set target [tcl::mathfunc::max {*}[dict values $bare]]
    set trims [dict create]
    dict for {net load} $bare {
        dict set trims $net [expr {($target - $load) / $slope}]
    }
    set lowest [tcl::mathfunc::min {*}[dict values $trims]]
    dict set new $kind [lmap net [lsort -dictionary [dict keys $trims]] {
        format "%s %.1f" $net [expr {[dict get $trims $net] - $lowest}]
    }]
}
foreach kind {b ac acl p pl q ql} {
    if {[dict exists $new $kind]} {puts [join [dict get $new $kind]]}
}
