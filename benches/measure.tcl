namespace eval measure {
    namespace export read_wrdata column crossings diff_crossings between phase_error \
        dj_pp duty duty_worst frequency settle static_error
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable number_pattern "^${number}\$"
    variable row_pattern "^\\s*${number}(?:\\s+${number})*\\s*\$"
}

# FILE INPUT

# ngspice wrdata with wr_singlescale and wr_vecnames set: one line of names, then rows.
# Only plain decimal numbers are taken, so a nan or inf from a failed run is an error.
# A row that passes the row pattern holds only numbers and spaces, so it is safe to
# take as a Tcl list, and the columns are cut out with lsearch for speed.
proc measure::read_wrdata {path} {
    variable number_pattern
    variable row_pattern
    if {![file isfile $path]} {
        error "wrdata file $path not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set names {}
    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string is space $line]} {
            continue
        }

        # header
        if {[llength $names] == 0} {
            foreach name [regexp -all -inline {\S+} $line] {
                if {[regexp $number_pattern $name]} {
                    error "$path:$line_number: header expected, got numbers (is wr_vecnames set?)"
                }
                if {$name in $names} {
                    error "$path:$line_number: column $name appears twice"
                }
                lappend names $name
            }
            continue
        }

        # rows
        if {![regexp $row_pattern $line]} {
            foreach field [regexp -all -inline {\S+} $line] {
                if {![regexp $number_pattern $field]} {
                    error "$path:$line_number: field \"$field\" is not a number"
                }
            }
        }
        if {[llength $line] != [llength $names]} {
            error "$path:$line_number: [llength $line] fields, header has [llength $names]"
        }
        lappend rows $line
    }

    if {[llength $names] == 0} {
        error "wrdata file $path is empty"
    }
    if {[llength $rows] == 0} {
        error "wrdata file $path has a header and no data"
    }
    set data [dict create]
    set index 0
    foreach name $names {
        dict set data $name [lsearch -all -inline -subindices -index $index -exact -not $rows {}]
        incr index
    }
    return $data
}

proc measure::column {data name} {
    if {![dict exists $data $name]} {
        error "no column $name (have: [dict keys $data])"
    }
    return [dict get $data $name]
}

# EDGES

proc measure::check_direction {direction} {
    if {$direction ni {rise fall both}} {
        error "direction must be rise, fall or both, not $direction"
    }
}

proc measure::check_ascending {edges what} {
    set previous {}
    foreach t $edges {
        if {$previous ne {} && $t <= $previous} {
            error "$what edges out of order at $t"
        }
        set previous $t
    }
}

# A sample exactly on the level counts as high, so a waveform that sits on it
# for several samples gives one crossing and not one per sample. Every division
# is forced to double because callers may pass integer samples.
proc measure::crossings {times values level direction} {
    check_direction $direction
    if {[llength $times] != [llength $values]} {
        error "[llength $times] times against [llength $values] values"
    }
    set edges {}
    set t0 {}
    foreach t1 $times v1 $values {
        if {$t0 ne {}} {
            set high0 [expr {$v0 >= $level}]
            set high1 [expr {$v1 >= $level}]
            if {$high0 != $high1} {
                set kind [expr {$high1 ? "rise" : "fall"}]
                if {$direction eq "both" || $direction eq $kind} {
                    lappend edges [expr {$t0 + ($level - $v0) * ($t1 - $t0) / double($v1 - $v0)}]
                }
            }
        }
        set t0 $t1
        set v0 $v1
    }
    return $edges
}

proc measure::diff_crossings {times vp vn direction} {
    if {[llength $vp] != [llength $vn]} {
        error "[llength $vp] positive samples against [llength $vn] negative"
    }
    set difference [lmap p $vp n $vn {expr {$p - $n}}]
    return [crossings $times $difference 0.0 $direction]
}

proc measure::between {edges start stop} {
    return [lmap t $edges {expr {$t >= $start && $t <= $stop ? $t : [continue]}}]
}

# PHASE ERROR

# Each reference edge is paired with its nearest feedback edge when that lies
# within half a mean reference period. Positive error: feedback late.
proc measure::phase_error {ref_edges fb_edges} {
    if {[llength $ref_edges] < 2 || [llength $fb_edges] < 2} {
        error "phase error needs two reference and two feedback edges,\
               got [llength $ref_edges] and [llength $fb_edges]"
    }
    check_ascending $ref_edges reference
    check_ascending $fb_edges feedback
    set period [expr {double([lindex $ref_edges end] - [lindex $ref_edges 0]) / ([llength $ref_edges] - 1)}]

    set pairs {}
    set j 0
    set last [expr {[llength $fb_edges] - 1}]
    foreach t_ref $ref_edges {
        while {$j < $last
               && abs([lindex $fb_edges $j+1] - $t_ref) <= abs([lindex $fb_edges $j] - $t_ref)} {
            incr j
        }
        set error [expr {[lindex $fb_edges $j] - $t_ref}]
        if {abs($error) < 0.5 * $period} {
            lappend pairs [list $t_ref $error]
        }
    }
    if {[llength $pairs] == 0} {
        error "no feedback edge within half a period of any reference edge"
    }
    return $pairs
}

# Accepts plain errors or {time error} pairs from phase_error.
proc measure::error_values {errors} {
    return [lmap item $errors {
        expr {[llength $item] == 2 ? [lindex $item 1] : $item}
    }]
}

proc measure::settle {errors limit} {
    set values [error_values $errors]
    if {[llength $values] == 0} {
        error "settle: no errors given"
    }
    set count 0
    foreach value [lreverse $values] {
        if {abs($value) > $limit} {
            break
        }
        incr count
    }
    return $count
}

proc measure::static_error {errors count} {
    set values [error_values $errors]
    if {$count < 1 || $count > [llength $values]} {
        error "static_error: asked for $count of [llength $values] errors"
    }
    set sum 0.0
    foreach value [lrange $values end-[expr {$count - 1}] end] {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / $count}]
}

# JITTER AND FREQUENCY

# Peak-to-peak residual of the edges against t_k = t0 + k*P fitted by least squares.
# Times are taken relative to the first edge to keep the sums well conditioned.
proc measure::dj_pp {edges} {
    set n [llength $edges]
    if {$n < 3} {
        error "dj_pp needs three edges, got $n"
    }
    check_ascending $edges jitter
    set origin [lindex $edges 0]
    set k_mean [expr {($n - 1) / 2.0}]
    set t_mean 0.0
    foreach t $edges {
        set t_mean [expr {$t_mean + ($t - $origin)}]
    }
    set t_mean [expr {$t_mean / $n}]

    set sxy 0.0
    set sxx 0.0
    set k 0
    foreach t $edges {
        set dk [expr {$k - $k_mean}]
        set sxy [expr {$sxy + $dk * ($t - $origin - $t_mean)}]
        set sxx [expr {$sxx + $dk * $dk}]
        incr k
    }
    set period [expr {$sxy / $sxx}]

    set k 0
    foreach t $edges {
        set residual [expr {$t - $origin - $t_mean - ($k - $k_mean) * $period}]
        if {$k == 0} {
            set low $residual
            set high $residual
        } else {
            set low [expr {min($low, $residual)}]
            set high [expr {max($high, $residual)}]
        }
        incr k
    }
    return [expr {$high - $low}]
}

proc measure::frequency {edges} {
    set n [llength $edges]
    if {$n < 2} {
        error "frequency needs two edges, got $n"
    }
    check_ascending $edges frequency
    return [expr {($n - 1) / double([lindex $edges end] - [lindex $edges 0])}]
}

# DUTY CYCLE

# One value for each pair of consecutive rises, as a fraction. Falls before the
# first rise or after the last one belong to no whole cycle and are ignored.
proc measure::duty {rises falls} {
    if {[llength $rises] < 2} {
        error "duty needs two rising edges, got [llength $rises]"
    }
    check_ascending $rises rising
    check_ascending $falls falling

    set duties {}
    set j 0
    set n_falls [llength $falls]
    while {$j < $n_falls && [lindex $falls $j] <= [lindex $rises 0]} {
        incr j
    }
    foreach start [lrange $rises 0 end-1] stop [lrange $rises 1 end] {
        if {$j >= $n_falls || [lindex $falls $j] >= $stop} {
            error "no falling edge between rises at $start and $stop"
        }
        set fall [lindex $falls $j]
        incr j
        if {$j < $n_falls && [lindex $falls $j] < $stop} {
            error "two falling edges between rises at $start and $stop"
        }
        lappend duties [expr {double($fall - $start) / ($stop - $start)}]
    }
    return $duties
}

# The cycle farthest from 50 %, in percent. On a tie the earlier cycle wins.
proc measure::duty_worst {rises falls} {
    set worst {}
    foreach value [duty $rises $falls] {
        if {$worst eq {} || abs($value - 0.5) > abs($worst - 0.5)} {
            set worst $value
        }
    }
    return [expr {100.0 * $worst}]
}
