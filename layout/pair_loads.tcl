# Capacitance of every net of an extraction, and between the p and n of each pair whose name matches
# pattern (its first group is the pair's stem, and the pair is STEMp and STEMn), both in fF.
proc pair_loads {path pattern tool} {
    set file [open $path]
    set total [dict create]
    set between [dict create]
    foreach line [split [read $file] \n] {
        if {[string index $line 0] ne "C"} continue
        lassign $line name first second value
        if {![string is double -strict $value]} {
            close $file
            error "$tool: unreadable capacitor $line"
        }
        foreach net [list $first $second] {
            set sum [expr {[dict exists $total $net] ? [dict get $total $net] : 0.0}]
            dict set total $net [expr {$sum + $value * 1e15}]
        }
        if {[regexp $pattern $first -> stem] && $second in [list ${stem}p ${stem}n]} {
            set sum [expr {[dict exists $between $stem] ? [dict get $between $stem] : 0.0}]
            dict set between $stem [expr {$sum + $value * 1e15}]
        }
    }
    close $file
    return [list $total $between]
}
