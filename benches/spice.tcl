namespace eval spice {
    namespace export env subckts has_subckt value simulate
    variable failure_pattern {^.*(Error|error:|Timestep too small|aborted|could not be simulated|source stepping failed|failed!).*$}
    variable retry_pattern {could not be simulated|Transient op failed|out of memory}
}

proc spice::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# CPU seconds of the finished child processes of this tclsh
proc spice::child_cpu {} {
    set file [open /proc/self/stat]
    set text [read $file]
    close $file
    set fields [string range $text [expr {[string last ")" $text] + 2}] end]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / 100.0}]
}

# Runs a script in the caller's frame and adds the CPU seconds of the simulations that it ran to the entry name
# of the dict variable table (a qualified name).
proc spice::timed {table name script} {
    upvar #0 $table cpu
    set before [child_cpu]
    set result [uplevel 1 $script]
    set spent [expr {[child_cpu] - $before}]
    if {[dict exists $cpu $name]} {
        set spent [expr {$spent + [dict get $cpu $name]}]
    }
    dict set cpu $name $spent
    return $result
}

proc spice::subckts {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return [lmap name [regexp -all -inline -line -nocase {^\s*\.subckt\s+\S+} $text] {
        string tolower [lindex $name 1]
    }]
}

proc spice::has_subckt {name} {
    return [expr {[string tolower $name] in [subckts [env SIGNOFF_NETLIST]]}]
}

# A measure that found no window prints no value, so every name asked for must be in the log.
proc spice::value {text name} {
    if {![regexp -line -nocase "^\\s*${name}\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "no value for $name in the ngspice log"
    }
    return $value
}

# ngspice runs in the run folder. Where nothing has put a .spiceinit there, the kit's compiled models are
# loaded from one written here.
proc spice::init {dir} {
    set init [file join $dir .spiceinit]
    if {[info exists ::env(SPICE_USERINIT_DIR)] || [file exists $init]} {
        return
    }
    set file [open $init w]
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $file "osdi '[file join [env PDK_ROOT] ihp-sg13g2 libs.tech ngspice osdi $model.osdi]'"
    }
    puts $file "set norefvalue"
    close $file
}

proc spice::run_once {deck} {
    set dir [file dirname $deck]
    set log [file rootname $deck].log
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b [file tail $deck] > $log 2>@1} message]
    cd $here
    set text ""
    if {[file exists $log]} {
        set file [open $log]
        set text [read $file]
        close $file
    }
    return [list $failed $message $text $log]
}

proc spice::check {deck failed message text log} {
    variable failure_pattern
    if {$failed} {
        error "ngspice failed on $deck: $message"
    }
    if {[regexp -line $failure_pattern $text line]} {
        error "ngspice reported in $log: $line"
    }
}

# RUN
# With no aids the deck is run as it is. With aids, body is the deck's text with @AID@ and @STATE@ in it: a
# run that loses the operating point is repeated with the next aid of the list, and @NODESET@ in an aid takes
# the end state of the last good run. ngspice often loses the operating point of a large bipolar netlist from
# its zero start, because a NaN from the self-heating branch of an HBT near zero bias spreads through the
# matrix. KLU accepts a nodeset only with a shunt on every node, since nodes between OSDI devices alone have
# no diagonal entry. No aid moves the solution: the shunts carry at most 25 nA.
proc spice::simulate {deck {body ""} {aids {}}} {
    variable retry_pattern
    set dir [file dirname $deck]
    init $dir
    if {![llength $aids]} {
        if {$body ne ""} {
            write $deck [string map {@AID@ "" @STATE@ state.txt} $body]
        }
        lassign [run_once $deck] failed message text log
        check $deck $failed $message $text $log
        return $text
    }

    set state [file join $dir state.txt]
    set nodeset [file join $dir nodeset.inc]
    variable retries
    foreach aid $aids {
        if {[string match *@NODESET@* $aid]} {
            if {![file exists $nodeset]} continue
            set aid [string map [list @NODESET@ "\n.include $nodeset"] $aid]
        }
        file delete $state
        write $deck [string map [list @AID@ $aid @STATE@ $state] $body]
        lassign [run_once $deck] failed message text log
        if {[regexp $retry_pattern $text]} {
            incr retries
            continue
        }
        check $deck $failed $message $text $log
        keep_state $state $nodeset
        return $text
    }
    error "no operating point for $deck with any aid"
}

# The aid that a deck was last written with, which is the one that served it
proc spice::served_aid {deck attempts fallback} {
    set file [open $deck]
    set text [read $file]
    close $file
    set nodeset "\n.include [file join [file dirname $deck] nodeset.inc]"
    foreach aid $attempts {
        if {[string first "\n[string map [list @NODESET@ $nodeset] $aid]\n" $text] >= 0} {
            return $aid
        }
    }
    return $fallback
}

proc spice::write {path text} {
    set file [open $path w]
    puts $file $text
    close $file
}

# wrnodev writes .ic lines; they go on as .nodeset lines.
proc spice::keep_state {state nodeset} {
    if {![file exists $state]} {
        error "ngspice wrote no end state"
    }
    set file [open $state]
    set lines [split [read $file] \n]
    close $file
    set file [open $nodeset w]
    foreach line $lines {
        if {[regsub {^\.ic } $line {.nodeset } line]} {
            puts $file $line
        }
    }
    close $file
}

namespace eval spice {
    variable retries 0
}
