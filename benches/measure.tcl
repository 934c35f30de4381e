namespace eval measure {
    namespace export read_wrdata column crossings diff_crossings between phase_error \
        dj_pp dj_detrended duty duty_worst frequency settle static_error step_fit count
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

# Plain decimal numbers only: Tcl would also take nan, inf and hexadecimal as doubles.
proc measure::check_numbers {values what} {
    variable number_pattern
    foreach value $values {
        if {![regexp $number_pattern $value]} {
            error "$what: \"$value\" is not a number"
        }
    }
}

# Every edge is checked as a number first, because Tcl compares other words as strings.
proc measure::check_ascending {edges what} {
    check_numbers $edges "$what edges"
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

# Crossings of the differential taps t<k>p - t<k>n of a run, one list a tap, under a hierarchy prefix.
proc measure::tap_crossings {data taps direction {prefix ""}} {
    set times [column $data time]
    return [lmap tap $taps {
        diff_crossings $times [column $data v(${prefix}t${tap}p)] [column $data v(${prefix}t${tap}n)] $direction
    }]
}

# FLIGHTS ALONG THE LINE
# Each edge of the first list is followed to the next edge after it in each later list (t0 through t2, t4
# and t6 to t8), so that the pairing holds for a line of up to twice the period. Returns {first last} for
# every first edge from a time on, up to the first that the later lists no longer complete.
proc measure::flights {edges from} {
    foreach list $edges {
        check_ascending $list edge
    }
    set flights {}
    foreach first [lindex $edges 0] {
        if {$first < $from} continue
        set t $first
        foreach later [lrange $edges 1 end] {
            set index [expr {[lsearch -real -sorted -bisect $later $t] + 1}]
            if {$index >= [llength $later]} {
                return $flights
            }
            set t [lindex $later $index]
        }
        lappend flights [list $first $t]
    }
    return $flights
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

# Phase errors of the line's loop, rising t8 against rising t0, at the reference edges after a time. A run with
# none fails.
proc measure::tap_errors {data from {prefix ""}} {
    lassign [tap_crossings $data {0 8} rise $prefix] refs fbs
    set errors [lmap pair [phase_error $refs $fbs] {expr {[lindex $pair 0] > $from ? $pair : [continue]}}]
    if {![llength $errors]} {
        error "no phase error after [format %.3g $from] s"
    }
    return $errors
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

# EDGE COUNT

# Rising clock edges inside each gate window, one count for each rise of the gate that a fall follows,
# as the monitor counter counts mon_clk while its gate is high. A clock edge at the same instant as a
# gate edge sees the gate's old level, as a flip-flop would. Falls before the first rise and a last
# rise with no fall open no whole window and are ignored. A window with no clock edge counts 0.
proc measure::count {clock_rises gate_rises gate_falls} {
    check_ascending $clock_rises clock
    check_ascending $gate_rises "gate rising"
    check_ascending $gate_falls "gate falling"

    set windows {}
    set j 0
    set n_falls [llength $gate_falls]
    foreach start $gate_rises next [lrange $gate_rises 1 end] {
        while {$j < $n_falls && [lindex $gate_falls $j] <= $start} {
            incr j
        }
        if {$j >= $n_falls} {
            break
        }
        set stop [lindex $gate_falls $j]
        if {$next ne {} && $next < $stop} {
            error "two gate rises at $start and $next with no fall between"
        }
        lappend windows $start $stop
    }
    if {[llength $windows] == 0} {
        error "count: no whole gate window among [llength $gate_rises] rises and $n_falls falls"
    }

    set counts {}
    foreach {start stop} $windows {
        set n 0
        foreach t $clock_rises {
            if {$t > $stop} {
                break
            }
            if {$t > $start} {
                incr n
            }
        }
        lappend counts $n
    }
    return $counts
}

# LEAST SQUARES

# Residuals of values after a least-squares fit on the basis columns, by modified Gram-Schmidt.
# A column that the others nearly span makes the fit ambiguous and is an error.
proc measure::project {columns values} {
    set residual $values
    set done {}
    foreach column $columns {
        set norm0 0.0
        foreach x $column {
            set norm0 [expr {$norm0 + $x * $x}]
        }
        foreach q $done {
            set dot 0.0
            foreach x $column y $q {
                set dot [expr {$dot + $x * $y}]
            }
            set column [lmap x $column y $q {expr {$x - $dot * $y}}]
        }
        set norm 0.0
        foreach x $column {
            set norm [expr {$norm + $x * $x}]
        }
        if {$norm0 == 0.0 || $norm < 1e-20 * $norm0} {
            error "least squares: basis columns are dependent"
        }
        set scale [expr {1.0 / sqrt($norm)}]
        set q [lmap x $column {expr {$x * $scale}}]
        set dot 0.0
        foreach x $residual y $q {
            set dot [expr {$dot + $x * $y}]
        }
        set residual [lmap x $residual y $q {expr {$x - $dot * $y}}]
        lappend done $q
    }
    return $residual
}

proc measure::sum_squares {values} {
    set sum 0.0
    foreach x $values {
        set sum [expr {$sum + $x * $x}]
    }
    return $sum
}

proc measure::powers {factor count} {
    set column {}
    set power 1.0
    for {set n 0} {$n < $count} {incr n} {
        lappend column $power
        set power [expr {$power * $factor}]
    }
    return $column
}

# STEP RESPONSE

# Least squares of e_n = e_s + (e_0 - e_s) * a^n for one value of a, as {squares e_s e_0}.
proc measure::step_at {values factor} {
    set n [llength $values]
    set su 0.0
    set sv 0.0
    set suu 0.0
    set svv 0.0
    set suv 0.0
    set power 1.0
    foreach y $values {
        set u $power
        set v [expr {1.0 - $power}]
        set su [expr {$su + $u * $y}]
        set sv [expr {$sv + $v * $y}]
        set suu [expr {$suu + $u * $u}]
        set svv [expr {$svv + $v * $v}]
        set suv [expr {$suv + $u * $v}]
        set power [expr {$power * $factor}]
    }
    set determinant [expr {$suu * $svv - $suv * $suv}]
    if {$determinant <= 1e-12 * $suu * $svv} {
        return {}
    }
    set start [expr {($su * $svv - $sv * $suv) / $determinant}]
    set final [expr {($sv * $suu - $su * $suv) / $determinant}]

    # residual summed directly, since the normal-equation form loses it to cancellation near the best fit
    set squares 0.0
    set power 1.0
    foreach y $values {
        set r [expr {$y - $final - ($start - $final) * $power}]
        set squares [expr {$squares + $r * $r}]
        set power [expr {$power * $factor}]
    }
    return [list $squares $final $start]
}

# The factor a is scanned from -0.999 to 0.999 in steps of 0.001 and refined by golden section between
# the neighbours of the best step. A best step at either end means the errors do not contract.
proc measure::step_fit {errors} {
    set values [error_values $errors]
    check_numbers $values step_fit
    set n [llength $values]
    if {$n < 4} {
        error "step_fit needs four errors, got $n"
    }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$high - $low <= 1e-9 * max(abs($low), abs($high))} {
        error "step_fit: the errors do not move, so there is no step to fit"
    }

    set best {}
    for {set i -999} {$i <= 999} {incr i} {
        set factor [expr {$i / 1000.0}]
        set fit [step_at $values $factor]
        if {$fit ne {} && ($best eq {} || [lindex $fit 0] < [lindex $best 1])} {
            set best [list $i [lindex $fit 0]]
        }
    }
    if {$best eq {}} {
        error "step_fit: no factor gives a fit"
    }
    set i [lindex $best 0]
    if {abs($i) == 999} {
        error "step_fit: the errors do not contract (best factor at the end of -0.999 to 0.999)"
    }

    # golden section
    set golden [expr {(sqrt(5.0) - 1) / 2}]
    set a [expr {($i - 1) / 1000.0}]
    set b [expr {($i + 1) / 1000.0}]
    set c [expr {$b - $golden * ($b - $a)}]
    set d [expr {$a + $golden * ($b - $a)}]
    set fc [lindex [step_at $values $c] 0]
    set fd [lindex [step_at $values $d] 0]
    for {set k 0} {$k < 60} {incr k} {
        if {$fc eq {} || $fd eq {}} {
            error "step_fit: the fit does not converge near a = [expr {$i / 1000.0}]"
        }
        if {$fc < $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $golden * ($b - $a)}]
            set fc [lindex [step_at $values $c] 0]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $golden * ($b - $a)}]
            set fd [lindex [step_at $values $d] 0]
        }
    }
    set factor [expr {($a + $b) / 2}]
    lassign [step_at $values $factor] squares final start
    set rms [expr {sqrt($squares / $n)}]

    # A residual of a quarter of the step or more means the errors do not follow a geometric settling.
    if {$rms >= 0.25 * abs($start - $final)} {
        error "step_fit: the errors do not follow e_s + (e_0 - e_s) a^n\
               (residual [format %.3g $rms] against a step of [format %.3g [expr {$start - $final}]])"
    }
    return [dict create e_s $final e_0 $start a $factor rms $rms]
}

# CLOSED-LOOP BANDWIDTH

# Transform of the answer at w = 2 pi f / f_ref, with the tail after its last value carried on as h_N q^k,
# as {real imaginary}.
proc measure::answer_transform {values tail omega} {
    set re 0.0
    set im 0.0
    set n 0
    foreach h $values {
        set re [expr {$re + $h * cos($n * $omega)}]
        set im [expr {$im - $h * sin($n * $omega)}]
        incr n
    }

    # sum of h_N q^k e^(-jw(N + k)) over k >= 1
    set last [lindex $values end]
    set nr [expr {$last * $tail * cos($n * $omega)}]
    set ni [expr {-$last * $tail * sin($n * $omega)}]
    set dr [expr {1.0 - $tail * cos($omega)}]
    set di [expr {$tail * sin($omega)}]
    set dd [expr {$dr * $dr + $di * $di}]
    return [list [expr {$re + ($nr * $dr + $ni * $di) / $dd}] [expr {$im + ($ni * $dr - $nr * $di) / $dd}]]
}

# A charge Q put on the loop filter moves the phase error by (Q / I_cp) t_n, where t_n is the impulse response
# of the closed loop's tracking transfer L / (1 + L), latency included. The phase errors after the charge,
# referred to those without it, therefore give T(f) = R(f) / R(0), with R the transform of the answer, and
# this returns the -3 dB frequency of |T|, the sum R(0) and the part of it that the tail carries on, in the
# answer's unit. A leading or trailing delay does not move it. The
# last tail_count values give the ratio q that carries the tail on; a tail that does not decay geometrically
# must lie under tail_floor of the peak and is then taken as settled. |T| is scanned up to half the reference
# and its first crossing of 1/sqrt(2) refined by bisection.
proc measure::tracking_bandwidth {answer frequency {tail_count 4} {tail_floor 0.02}} {
    set values [error_values $answer]
    check_numbers $values tracking_bandwidth
    check_numbers [list $frequency] "tracking_bandwidth reference"
    set n [llength $values]
    if {$n < 8} {
        error "tracking_bandwidth needs eight errors after the charge, got $n"
    }
    if {$frequency <= 0} {
        error "tracking_bandwidth: the reference must be positive"
    }
    set peak 0.0
    foreach value $values {
        if {abs($value) > abs($peak)} {
            set peak $value
        }
    }
    if {$peak == 0} {
        error "tracking_bandwidth: the errors do not move"
    }
    set values [lmap value $values {expr {double($value) / $peak}}]

    set last [lindex $values end]
    set earlier [lindex $values end-$tail_count]
    if {$last * $earlier > 0 && abs($last) < abs($earlier)} {
        set tail [expr {pow($last / $earlier, 1.0 / $tail_count)}]
    } elseif {abs($last) < $tail_floor} {
        set tail 0.0
    } else {
        error "tracking_bandwidth: the error does not settle, [format %.3f $last] of its peak at the end\
               against [format %.3f $earlier] $tail_count cycles before"
    }
    set sum [lindex [answer_transform $values $tail 0.0] 0]
    if {$sum <= 0} {
        error "tracking_bandwidth: the answer sums to [format %.3g $sum] of its peak, no loop that settles"
    }

    set target [expr {sqrt(0.5) * $sum}]
    set steps 2000
    set below ""
    for {set i 1} {$i <= $steps} {incr i} {
        set omega [expr {acos(-1) * $i / $steps}]
        if {[tcl::mathfunc::hypot {*}[answer_transform $values $tail $omega]] < $target} {
            set below $i
            break
        }
    }
    if {$below eq ""} {
        error "tracking_bandwidth: the tracking transfer stays above -3 dB up to half the reference"
    }
    set low [expr {acos(-1) * ($below - 1) / $steps}]
    set high [expr {acos(-1) * $below / $steps}]
    for {set i 0} {$i < 40} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[tcl::mathfunc::hypot {*}[answer_transform $values $tail $middle]] < $target} {
            set high $middle
        } else {
            set low $middle
        }
    }
    set carried [expr {$last * $tail / (1.0 - $tail)}]
    return [list [expr {0.5 * ($low + $high) * $frequency / (2 * acos(-1))}] [expr {$sum * $peak}] \
        [expr {$carried * $peak}]]
}

# DETRENDED JITTER

# Peak-to-peak residual of the edges against t0 + k P plus a trend that a settling loop adds. The trend
# linear is a period that drifts linearly (a k^2 term), and a number r between 0 and 1 is an exponential
# drift c r^k with r given for each edge (a^(1/m) for the step_fit factor a and m edges a reference
# cycle). The residual is the edge time error of dj_pp, so with no drift both give nearly the same.
proc measure::dj_detrended {edges {trend linear}} {
    set n [llength $edges]
    if {$n < 5} {
        error "dj_detrended needs five edges, got $n"
    }
    check_ascending $edges jitter
    if {$trend eq "linear"} {
        set last {}
    } elseif {[string is double -strict $trend] && $trend > 0 && $trend < 1} {
        set last [powers $trend $n]
    } else {
        error "dj_detrended: trend must be linear or a factor between 0 and 1, not $trend"
    }

    # index centred and scaled to -1 .. 1 for conditioning
    set ones [lrepeat $n 1.0]
    set half [expr {($n - 1) / 2.0}]
    set ramp {}
    for {set k 0} {$k < $n} {incr k} {
        lappend ramp [expr {($k - $half) / $half}]
    }
    if {$last eq {}} {
        set last [lmap x $ramp {expr {$x * $x}}]
    }

    set origin [lindex $edges 0]
    set times [lmap t $edges {expr {$t - $origin}}]
    set residual [project [list $ones $ramp $last] $times]
    return [expr {[tcl::mathfunc::max {*}$residual] - [tcl::mathfunc::min {*}$residual]}]
}
