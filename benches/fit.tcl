namespace eval fit {
    variable root [pwd]
    variable benches [file dirname [file normalize [info script]]]

    # references of the bandwidth row
    variable frequencies {760e6 800e6 840e6}

    # tables of model/line.va: quartic in (vctrl - centre) sampled over fit_low to fit_high
    variable centre 0.6
    variable fit_low 0.3
    variable fit_high 0.9
    variable fit_step 0.025
    variable order 4

    # temperatures of the card, by their names in model/line.va
    variable temperatures {cold -40 room 27 hot 125}

    # curves must hold this far beyond the window: the ramp lag (about 90 mV) and the gain step
    variable margin 0.12

    # held-vctrl runs of the model check: length, and the periods averaged at their end
    variable held_periods 40
    variable held_average 6

    # results of this run: window levels, range of the curves needed, range each band holds, points
    variable levels {}
    variable cover {0.0 10.0}
    variable ranges {}
    variable points {}
}
if {![namespace exists ::line]} {
    source [file join $fit::benches measure.tcl]
    source [file join $fit::benches line.tcl]
}
namespace eval fit {
    namespace import ::spice::env ::spice::simulate
}

# A value of the log, which must be a finite number.
proc fit::value {text name} {
    set number [spice::value $text $name]
    if {[regexp -nocase {nan|inf} $number]} {
        error "fit: $name reads $number in the ngspice log"
    }
    return $number
}

# Decks print their values to a file of their own: in the log, ngspice's notes on stderr can land inside a
# printed number.
proc fit::results {path} {
    if {![file exists $path]} {
        error "fit: ngspice wrote no $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc fit::write {path text} {
    set file [open $path w]
    puts $file $text
    close $file
}

# TEMPERATURE
# The card needs the line at -40, 27 and 125 C at one corner's process and supplies, so the corner's header
# is copied with its temperature replaced while script runs.
proc fit::with_temperature {dir celsius script} {
    set header [env SIGNOFF_HEADER]
    set file [open $header]
    set text [read $file]
    close $file
    if {![regsub -all -line {^\s*\.temp\s+.*$} $text ".temp $celsius" text]} {
        append text "\n.temp $celsius\n"
    }
    set copy [file join $dir header_$celsius.spice]
    write $copy $text
    set ::env(SIGNOFF_HEADER) $copy
    catch {uplevel 1 $script} message options
    set ::env(SIGNOFF_HEADER) $header
    return -options $options $message
}

# CONVERGENCE AIDS
# Line decks lose their operating point in some bands and corners (NaN in an npn13G2 self-heating node), so
# each line deck is rerun down this list as the other line benches do. The first aid is the setting of
# line.tcl.
namespace eval fit {
    variable aids {{.option klu rshunt=1e12} {.option klu rshunt=1e10} {.option klu rshunt=1e12 @NODESET@}
        {.option klu rshunt=1e9} {.option klu rshunt=1e8} {.option rshunt=1e10}}

    # Each line deck first tries the aid that served the last one. With the combiner in the line every ramp
    # at ss lost its operating point at 1 Tohm and was served at 10 Gohm.
    variable served {.option klu rshunt=1e12}
}

proc fit::simulate_line {deck} {
    variable aids
    variable served
    set file [open $deck]
    set text [read $file]
    close $file
    set text [regsub -all -line {^option (klu|rshunt=\S+)\n} $text ""]
    if {![regsub -line {^(\.include \S+line\.sp)$} $text "\\1\n@AID@" text]} {
        error "fit: $deck includes no line"
    }
    set text [string map [list "\n.endc" "\nwrnodev @STATE@\n.endc"] $text]

    # A ramp that stalls on a time step too small runs again at half the step, as in line.tcl.
    set attempts [concat [list $served] [lsearch -all -inline -exact -not $aids $served]]
    for {set halvings 0} {1} {incr halvings} {
        if {![catch {spice::simulate $deck $text $attempts} result]} {
            set served [spice::served_aid $deck $attempts $served]
            return $result
        }
        set log [file rootname $deck].log
        set logged ""
        if {[file exists $log]} {
            set file [open $log]
            set logged [read $file]
            close $file
        }
        if {$halvings >= $line::step_halvings || ![regexp {Timestep too small; time = } $logged] ||
                ![regexp -line {^tran (\S+) (\S+) 0 (\S+)$} $text line step stop] || ![string is double -strict $step]} {
            error $result
        }
        set half [format %.6g [expr {$step / 2}]]
        set text [string map [list $line "tran $half $stop 0 $half"] $text]
        puts "note: [file tail $deck] runs again at a step of $half s after a stall"
    }
}

# LINE
# One ramp transient of line.tcl for a band, added to the bands that line::delay and line::lock_point know.
# The detector and the combiner time rising tap crossings only, and the rising and falling delays of the line
# differ by up to 30 ps as the duty grows along it, so both slots of line.tcl's curves get the rising edges.
proc fit::measure_band {dir code} {
    variable cover
    variable ranges
    simulate_line [line::ramp_deck $dir $code]
    set data [measure::read_wrdata [file join $dir ramp$code.dat]]
    foreach direction {rise fall} {
        set halves [line::samples $data $direction $code]
        foreach half $halves name {up down} {
            check_curve $half "band $code, $direction edges, $name ramp" {*}$cover [line::band_period $code]
        }
        if {$direction eq "rise"} {
            set rise $halves
        }
    }

    # lag and the range where both halves hold, then both halves held flat to the rails beyond it
    lassign $rise up down
    set first [expr {max([lindex $up 0 0], [lindex $down 0 0])}]
    set last [expr {min([lindex $up end 0], [lindex $down end 0])}]
    set shift [lag $up $down $first $last]
    dict set ranges $code [list [expr {$first + $shift}] [expr {$last - $shift}]]
    set vdd [env SIGNOFF_VDD]
    set padded {}
    foreach half $rise {
        if {[lindex $half 0 0] > 0} {
            set half [linsert $half 0 [list 0.0 [lindex $half 0 1]]]
        }
        if {[lindex $half end 0] < $vdd} {
            lappend half [list $vdd [lindex $half end 1]]
        }
        lappend padded $half
    }
    dict set line::curves $code [concat $padded $padded]
    dict set line::shifts $code [list $shift $shift]
    if {$code ni $line::codes} {
        lappend line::codes $code
    }
}

# A band from steady delays held at a few vctrl points. The table's fit then covers only their range, and the
# curve is held flat to the rails beyond it.
proc fit::held_curve {code points} {
    variable ranges
    set points [lsort -real -index 0 $points]
    if {[llength $points] < 3} {
        error "fit: [llength $points] held points for band $code, three or more needed"
    }
    foreach point $points {
        lassign $point volts delay
        if {![string is double -strict $volts] || ![string is double -strict $delay] || !($delay > 0)} {
            error "fit: the held point {$point} of band $code is no vctrl and delay"
        }
    }
    set vdd [env SIGNOFF_VDD]
    set curve $points
    if {[lindex $curve 0 0] > 0} {
        set curve [linsert $curve 0 [list 0.0 [lindex $curve 0 1]]]
    }
    if {[lindex $curve end 0] < $vdd} {
        lappend curve [list $vdd [lindex $curve end 1]]
    }
    dict set line::curves $code [list $curve $curve $curve $curve]
    dict set line::shifts $code {0 0}
    dict set ranges $code [list [lindex $points 0 0] [lindex $points end 0]]
    if {$code ni $line::codes} {
        lappend line::codes $code
    }
}

# The lag fit of line.tcl, over the range where both halves hold: 10 mV steps up to 300 mV, then 1 mV steps
# around the best.
proc fit::mismatch {up down shift first last} {
    set low [expr {$first + 2 * $shift + 0.02}]
    set high [expr {$last - 2 * $shift - 0.02}]
    if {$high - $low < 0.2} {
        return Inf
    }
    set sum 0.0
    for {set j 0} {$j <= 40} {incr j} {
        set volts [expr {$low + ($high - $low) * $j / 40.0}]
        set difference [expr {[line::interpolate $up [expr {$volts + $shift}]] -
                              [line::interpolate $down [expr {$volts - $shift}]]}]
        set sum [expr {$sum + $difference * $difference}]
    }
    return $sum
}

proc fit::lag {up down first last} {
    set best 0.0
    set least Inf
    for {set i 0} {$i <= 30} {incr i} {
        set sum [mismatch $up $down [expr {0.01 * $i}] $first $last]
        if {$sum < $least} {
            set least $sum
            set best [expr {0.01 * $i}]
        }
    }
    set centre $best
    for {set i -10} {$i <= 10} {incr i} {
        set shift [expr {$centre + 0.001 * $i}]
        if {$shift < 0} continue
        set sum [mismatch $up $down $shift $first $last]
        if {$sum < $least} {
            set least $sum
            set best $shift
        }
    }
    if {$least == Inf} {
        error "fit: the ramp halves share too little range for the lag fit"
    }
    return $best
}

# The fit needs a curve without gaps from low to high: the window with the lag either side at the present
# temperature. Where a band stops passing the reference further out (a slow band at low vctrl), the line
# bench's rows report it, and the fit says so in a note.
proc fit::check_curve {curve what low high period} {
    set vdd [env SIGNOFF_VDD]
    set low [expr {max(0.0, $low)}]
    set high [expr {min($vdd, $high)}]
    set widest [expr {1.5 * $vdd / $line::ramp_periods}]
    if {![llength $curve] || [lindex $curve 0 0] > $low || [lindex $curve end 0] < $high} {
        error "fit: $what does not reach [format %.3f $low] to [format %.3f $high] V"
    }
    set inside {}
    foreach point $curve {
        if {[lindex $point 0] >= $low && [lindex $point 0] <= $high} {
            lappend inside $point
        }
    }
    # A line that stops and starts again pairs edges across the gap, which gives delays of many periods.
    foreach point $inside {
        set delay [lindex $point 1]
        if {$delay < 0.4 * $period || $delay > 2 * $period} {
            error "fit: $what gives [format %.0f [expr {$delay * 1e12}]] ps at [format %.3f [lindex $point 0]] V\
                against a reference period of [format %.0f [expr {$period * 1e12}]] ps"
        }
    }
    if {[llength $inside] < 5} {
        error "fit: $what has [llength $inside] delay points from [format %.3f $low] to [format %.3f $high] V"
    }
    set previous [lindex $curve 0 0]
    foreach point $curve {
        set volts [lindex $point 0]
        if {$volts > $low && $previous < $high && $volts - $previous > $widest} {
            error "fit: $what has no delay point between [format %.3f $previous] and [format %.3f $volts] V"
        }
        set previous $volts
    }
    if {[lindex $curve 0 0] > 0 || [lindex $curve end 0] < $vdd} {
        puts "note: $what reaches only [format %.3f [lindex $curve 0 0]] to [format %.3f [lindex $curve end 0]] V"
    }
}

# Range of the curves that the fit needs around a window.
proc fit::set_cover {levels} {
    variable cover
    variable margin
    set cover [list [expr {[dict get $levels vwlo] - $margin}] [expr {[dict get $levels vwhi] + $margin}]]
}

proc fit::clear_line {} {
    variable ranges
    set ranges {}
    set line::codes {}
    set line::curves {}
    set line::shifts {}
}

# Lock band at a reference, as the logic finds it. The search tries three bands at vmid from the top bit and
# keeps a bit where the line is still slower than one period, which ends on the fastest band still slower than
# the period. Drift tracking then steps one code towards the centre while the lock point lies beyond a window
# edge (a higher code gives a shorter line), and a band that does not reach the period at all moves by the
# rail that it pins vctrl to.
proc fit::lock_band {dir frequency} {
    variable levels
    set period [expr {1.0 / $frequency}]
    set vmid [dict get $levels vmid]
    set code 0
    foreach bit {4 2 1} {
        set trial [expr {$code | $bit}]
        if {$trial ni $line::codes} {
            measure_band $dir $trial
        }
        if {[line::delay $trial $vmid] >= $period} {
            set code $trial
        }
    }
    set left {}
    for {set step 0} {$step < 8} {incr step} {
        if {$code ni $line::codes} {
            measure_band $dir $code
        }
        set volts [line::vctrl_for_delay $code $period]
        if {$volts eq ""} {
            set move [expr {[line::delay $code [env SIGNOFF_VDD]] > $period ? 1 : -1}]
        } elseif {$volts > [dict get $levels vwhi]} {
            set move 1
        } elseif {$volts < [dict get $levels vwlo]} {
            set move -1
        } else {
            return [dict create code $code vctrl $volts gain [line::gain $code $volts]]
        }
        dict set left $code $move
        incr code $move
        if {$code < 0 || $code > 7 || ([dict exists $left $code] && [dict get $left $code] == -$move)} {
            break
        }
    }
    error "fit: no band reaches [format %.1f [expr {$period * 1e12}]] ps inside the window"
}

# BIAS AND POLE
# One deck at rest: the window levels, the pump bias that linebias sinks at ibp swept over vctrl for each
# band of codes, and at each point of points (code and vctrl) the bias and the bandwidth from vctrl to the
# load gates, which is the replica amplifier's pole.
proc fit::bias_deck {dir codes points} {
    variable fit_low
    variable fit_high
    variable fit_step
    set deck [file join $dir bias.sp]
    set values [file join $dir bias_values.txt]
    set text [line::head "line bias, window levels and replica pole" 3 "dc 0.6 ac 1" 0]
    append text ".control
set num_threads=1
option numdgt=12
op
let level_vmid = v(vmid)
let level_vwlo = v(vwlo)
let level_vwhi = v(vwhi)
print level_vmid > $values
print level_vwlo >> $values
print level_vwhi >> $values
set wr_singlescale
set wr_vecnames
"
    foreach code $codes {
        foreach bit {0 1 2} volts [line::bits $code] {
            append text "alter vband$bit dc = $volts\n"
        }
        append text "dc vctl $fit_low [expr {$fit_high + 0.5 * $fit_step}] $fit_step
let ibias = -i(vibp)
wrdata [file join $dir bias$code.dat] ibias
"
    }
    set index 0
    foreach {code volts} $points {
        foreach bit {0 1 2} level [line::bits $code] {
            append text "alter vband$bit dc = $level\n"
        }
        append text "alter vctl dc = $volts
op
let ibias_$index = -i(vibp)
print ibias_$index >> $values
ac dec 20 1e6 3e9
let gain = mag(v(xdut.vpg))
let low = gain\[0\]
meas ac pole_$index when gain=low*0.70711 fall=1
print pole_$index >> $values
"
        incr index
    }
    append text ".endc\n.end"
    write $deck $text
    return $deck
}

# Returns the window levels, the bias sweeps (code to a curve of vctrl and current) and per point the bias
# and pole.
proc fit::bias_run {dir codes points} {
    set deck [bias_deck $dir $codes $points]
    file delete [file join $dir bias_values.txt]
    simulate_line $deck
    set text [results [file join $dir bias_values.txt]]
    set result [dict create]
    foreach name {vmid vwlo vwhi} {
        dict set result $name [value $text level_$name]
    }
    set sweeps [dict create]
    foreach code $codes {
        set data [measure::read_wrdata [file join $dir bias$code.dat]]
        set volts [dict get $data [lindex [dict keys $data] 0]]
        set current [measure::column $data ibias]
        if {[llength $volts] < 10} {
            error "fit: the bias sweep of band $code has [llength $volts] points"
        }
        dict set sweeps $code [lmap v $volts i $current {list $v $i}]
    }
    dict set result sweeps $sweeps
    set values {}
    for {set index 0} {$index < [llength $points] / 2} {incr index} {
        set bias [value $text ibias_$index]
        if {$bias <= 0} {
            error "fit: the line sinks no pump bias at point $index ($bias A)"
        }
        lappend values [list $bias [value $text pole_$index]]
    }
    dict set result points $values
    return $result
}

# PUMP
# The transistor pump of the netlist with each point's bias at ibias and vctrl held at the point: UP alone on,
# then DN alone on. A closing AC run with both off gives the capacitance of the vctrl node.
proc fit::pump_deck {dir vmid points} {
    set vdd [env SIGNOFF_VDD]
    set values [file join $dir pump_values.txt]
    set text "* pump current at the bias of each point\n"
    append text ".include [env SIGNOFF_HEADER]\n.include [env SIGNOFF_NETLIST]\n"
    if {![spice::has_subckt sg13g2_inv_1]} {
        append text ".include [file join [env PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]\n"
    }
    if {![spice::has_subckt pump]} {
        error "fit: the pump is not in the netlist"
    }
    append text "vvdd vdd 0 $vdd
vup up 0 0
vupb upb 0 $vdd
vdn dn 0 0
vdnb dnb 0 $vdd
vhold hold 0 0
vforce vctrl 0 dc $vmid ac 1
vmid vmid 0 $vmid
iibias ibias 0 150u
xpump up upb dn dnb hold vctrl vmid ibias vdd 0 pump
.control
set num_threads=1
option numdgt=12
"
    set index 0
    foreach {bias volts} $points {
        append text "alter iibias dc = $bias
alter vforce dc = $volts
alter vup dc = $vdd
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $vdd
op
let iup_$index = i(vforce)
print iup_$index [expr {$index ? ">>" : ">"}] $values
alter vup dc = 0
alter vupb dc = $vdd
alter vdn dc = $vdd
alter vdnb dc = 0
op
let idn_$index = -i(vforce)
print idn_$index >> $values
"
        incr index
    }
    append text "alter vdn dc = 0
alter vdnb dc = $vdd
alter vforce dc = $vmid
ac lin 1 1e6 1e6
let cnode = abs(imag(i(vforce))) / (2 * pi * 1e6)
print cnode >> $values
.endc
.end"
    set deck [file join $dir pump.sp]
    write $deck $text
    return $deck
}

proc fit::pump_run {dir vmid points} {
    set deck [pump_deck $dir $vmid $points]
    file delete [file join $dir pump_values.txt]
    simulate $deck
    set text [results [file join $dir pump_values.txt]]
    set currents {}
    for {set index 0} {$index < [llength $points] / 2} {incr index} {
        set up [value $text iup_$index]
        set dn [value $text idn_$index]
        if {$up <= 0 || $dn <= 0} {
            error "fit: pump current of the wrong sign at point $index (up $up, dn $dn)"
        }
        lappend currents [list $up $dn]
    }
    set capacitance [value $text cnode]
    if {$capacitance <= 0} {
        error "fit: the vctrl node of the pump reads $capacitance F"
    }
    return [dict create currents $currents capacitance $capacitance]
}

# LOOP GAIN
# f_bw = K I_cp f_ref / (2 pi C). At a window point the loop holds lock only with f_ref = 1 / D there, so
# the window points take that reference.
proc fit::bandwidth {gain current frequency capacitance} {
    return [expr {$gain * $current * $frequency / (2 * acos(-1) * $capacitance)}]
}

# TABLES
# Least squares of a polynomial in (x - centre), by the normal equations.
proc fit::polynomial {samples} {
    variable centre
    variable order
    set size [expr {$order + 1}]
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j <= $size} {incr j} {
            set a($i,$j) 0.0
        }
    }
    foreach sample $samples {
        lassign $sample x y
        set u [expr {$x - $centre}]
        for {set i 0} {$i < $size} {incr i} {
            for {set j 0} {$j < $size} {incr j} {
                set a($i,$j) [expr {$a($i,$j) + pow($u, $i + $j)}]
            }
            set a($i,$size) [expr {$a($i,$size) + $y * pow($u, $i)}]
        }
    }
    if {[llength $samples] < $size} {
        error "fit: [llength $samples] samples for a polynomial of order $order"
    }
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i $k} {$i < $size} {incr i} {
            if {abs($a($i,$k)) > abs($a($pivot,$k))} {
                set pivot $i
            }
        }
        for {set j 0} {$j <= $size} {incr j} {
            lassign [list $a($k,$j) $a($pivot,$j)] a($pivot,$j) a($k,$j)
        }
        if {$a($k,$k) == 0} {
            error "fit: singular normal equations"
        }
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $k} continue
            set factor [expr {$a($i,$k) / $a($k,$k)}]
            for {set j $k} {$j <= $size} {incr j} {
                set a($i,$j) [expr {$a($i,$j) - $factor * $a($k,$j)}]
            }
        }
    }
    set coefficients {}
    for {set k 0} {$k < $size} {incr k} {
        lappend coefficients [expr {$a($k,$size) / $a($k,$k)}]
    }
    return $coefficients
}

proc fit::evaluate {coefficients x} {
    variable centre
    set u [expr {$x - $centre}]
    set sum 0.0
    foreach c [lreverse $coefficients] {
        set sum [expr {$sum * $u + $c}]
    }
    return $sum
}

# Delay of a measured band on the table's grid where the band holds, with the largest error of the fit
# against the curve. The model extends the quartic over the rest of its range.
proc fit::delay_table {code} {
    variable fit_low
    variable fit_high
    variable fit_step
    variable ranges
    lassign [dict get $ranges $code] first last
    set samples {}
    for {set volts $fit_low} {$volts <= $fit_high + 0.5 * $fit_step} {set volts [expr {$volts + $fit_step}]} {
        if {$volts >= $first && $volts <= $last} {
            lappend samples [list $volts [line::delay $code $volts]]
        }
    }
    set coefficients [polynomial $samples]
    set worst 0.0
    foreach sample $samples {
        lassign $sample volts delay
        set worst [expr {max($worst, abs([evaluate $coefficients $volts] - $delay) / $delay)}]
    }
    return [list $coefficients $worst]
}

# CARD
# tables: temperature name to band to {delay coefficients, bias coefficients}; levels: temperature name to
# the window levels. Bands or temperatures that were not measured keep the defaults of model/line.va.
proc fit::write_card {path name tables levels pole comment} {
    set lines [list "* $comment" ".model $name line" "+ pole = [format %.6g $pole]"]
    dict for {temperature bands} $tables {
        dict for {code pair} $bands {
            foreach table {delay bias} coefficients $pair {
                set k 0
                foreach c $coefficients {
                    lappend lines "+ ${table}_b${code}_${temperature}_c$k = [format %.6e $c]"
                    incr k
                }
            }
        }
    }
    dict for {temperature values} $levels {
        foreach level {vmid vwlo vwhi} {
            lappend lines "+ ${level}_$temperature = [format %.6f [dict get $values $level]]"
        }
    }
    write $path [join $lines \n]
    return $path
}

proc fit::temperature_name {celsius} {
    variable temperatures
    foreach {name value} $temperatures {
        if {$celsius == $value} {
            return $name
        }
    }
    return ""
}

# Tables of the measured bands at one temperature, from the ramps and the bias sweeps.
proc fit::band_tables {codes sweeps} {
    set tables [dict create]
    set worst 0.0
    foreach code $codes {
        lassign [delay_table $code] delay error
        set worst [expr {max($worst, $error)}]
        dict set tables $code [list $delay [polynomial [dict get $sweeps $code]]]
    }
    return [list $tables $worst]
}

# CARD OF THE MODEL'S RUNS
# The card holds measured curves only for the bands that the model's runs can visit, and each band at each
# temperature costs one ramp. The band search of the logic is emulated on the curves measured so far: a trial
# band is too fast when its delay at vmid is short of the period. The model's detector times its edges to
# 0.5 ps on the same curves, so its decisions follow this rule closely, and a decision within search_margin of
# the period follows both ways to allow for the samplers' own timing. After the search, a lock point
# within lock_margin of a window edge, or beyond it, brings in the neighbour that drift tracking would step to.
# runs: a list of {frequency temperatures} for the searches of the runs (temperature names), and ramp, a
# frequency whose search runs at the corner's temperature and whose bands are then needed at every
# temperature.
namespace eval fit {
    variable search_margin 0.01
    variable lock_margin 0.03

    # measured line of each temperature of the card: name to line state, and name to the bands measured
    variable states {}
    variable measured {}
}

# Runs script with the line state and the header of one temperature of the card.
proc fit::at_temperature {dir name script} {
    variable temperatures
    variable states
    variable measured
    set celsius [dict get $temperatures $name]
    set sub [file join $dir card_$name]
    file mkdir $sub
    if {[dict exists $states $name]} {
        dict for {variable value} [dict get $states $name] {
            if {$variable eq "ranges"} {
                set fit::ranges $value
            } else {
                set line::$variable $value
            }
        }
    } else {
        clear_line
        dict set measured $name {}
    }
    with_temperature $sub $celsius {
        if {![dict exists $states $name]} {
            set window [dict remove [bias_run $sub {} {}] sweeps points]
            set_cover $window
            set line::levels [dict merge $window {supply_ma 0}]
        } else {
            set_cover $line::levels
        }
        catch {uplevel 1 $script} message options
    }
    set state [dict create ranges $fit::ranges]
    foreach variable {codes curves shifts levels} {
        dict set state $variable [set line::$variable]
    }
    dict set states $name $state
    dict set measured $name $line::codes
    return -options $options $message
}

# Measures a band at the temperature in use unless it is measured already.
proc fit::ensure_band {dir name code} {
    if {$code ni $line::codes} {
        measure_band [file join $dir card_$name] $code
    }
}

# Bands at which the search at a frequency can end, measuring each trial band on the way.
proc fit::search_ends {dir name frequency} {
    variable search_margin
    set period [expr {1.0 / $frequency}]
    set vmid [dict get $line::levels vmid]
    set trials [list {4 2}]
    set ends {}
    while {[llength $trials]} {
        set trials [lassign $trials trial]
        lassign $trial code bit
        ensure_band $dir $name $code
        set ratio [expr {[line::delay $code $vmid] / $period}]
        set codes {}
        if {$ratio < 1 + $search_margin} {
            lappend codes [expr {$code & ~(1 << $bit)}]
        }
        if {$ratio > 1 - $search_margin} {
            lappend codes $code
        }
        foreach next $codes {
            if {$bit == 0} {
                if {$next ni $ends} {
                    lappend ends $next
                }
            } else {
                lappend trials [list [expr {$next | (1 << ($bit - 1))}] [expr {$bit - 1}]]
            }
        }
    }
    return $ends
}

# Neighbours that drift tracking steps to from a band at a frequency, at the temperature in use. A band that
# cannot reach the period drives vctrl to the rail on the side of the faster or the slower band.
proc fit::tracking_steps {dir name code frequency} {
    variable lock_margin
    ensure_band $dir $name $code
    set period [expr {1.0 / $frequency}]
    set volts [line::vctrl_for_delay $code $period]
    if {$volts eq ""} {
        set volts [expr {[line::delay $code [env SIGNOFF_VDD]] > $period ? Inf : -Inf}]
    }
    set steps {}
    if {$code > 0 && $volts < [dict get $line::levels vwlo] + $lock_margin} {
        lappend steps [expr {$code - 1}]
    }
    if {$code < 7 && $volts > [dict get $line::levels vwhi] - $lock_margin} {
        lappend steps [expr {$code + 1}]
    }
    return $steps
}

# Every band that the search at a frequency and the tracking after it can visit at one temperature.
proc fit::search_bands {dir name frequency} {
    set ends [search_ends $dir $name $frequency]
    set queue $ends
    while {[llength $queue]} {
        set queue [lassign $queue code]
        foreach step [tracking_steps $dir $name $code $frequency] {
            if {$step ni $ends} {
                lappend ends $step
                lappend queue $step
            }
        }
    }
    return [list $ends $line::codes]
}

# A band not measured at a temperature takes the tables of the nearest measured band there, the delay scaled
# by the measured delay law D ~ (6 + code)^-0.65 and the pump bias by the band current, which goes as
# (6 + code). The model's runs check that they never visit such a band.
proc fit::fill_bands {bands} {
    set measured [dict keys $bands]
    foreach code {0 1 2 3 4 5 6 7} {
        if {$code in $measured} continue
        set nearest [lindex [lsort -integer -command [list apply {{code a b} {
            expr {abs($a - $code) - abs($b - $code)}
        }} $code] $measured] 0]
        set units [expr {(6.0 + $code) / (6.0 + $nearest)}]
        lassign [dict get $bands $nearest] delay bias
        dict set bands $code [list [lmap c $delay {expr {$c * pow($units, -$line::exponent)}}] \
            [lmap c $bias {expr {$c * $units}}]]
    }
    return $bands
}

proc fit::line_card {dir corner runs ramp} {
    variable temperatures
    variable states
    variable measured
    set states {}
    set measured {}
    set own [temperature_name [env SIGNOFF_TEMP]]
    if {$own eq ""} {
        error "fit: the corner's temperature [env SIGNOFF_TEMP] is none of the card's"
    }

    # searches of the runs at their temperatures
    foreach run $runs {
        lassign $run frequency names
        foreach name $names {
            at_temperature $dir $name {search_bands $dir $name $frequency}
        }
    }

    # The ramp locks at the corner's temperature and then passes every temperature, so each band that it can
    # lock in, or step to, is measured at all three.
    set ramp_bands [lindex [at_temperature $dir $own {search_bands $dir $own $ramp}] 0]
    set queue $ramp_bands
    while {[llength $queue]} {
        set queue [lassign $queue code]
        foreach {name celsius} $temperatures {
            foreach step [at_temperature $dir $name {tracking_steps $dir $name $code $ramp}] {
                if {$step ni $ramp_bands} {
                    lappend ramp_bands $step
                    lappend queue $step
                }
            }
        }
    }

    # bias sweeps and tables of the measured bands, at each temperature
    set tables [dict create]
    set levels [dict create]
    set poles {}
    set worst 0.0
    set notes {}
    foreach {name celsius} $temperatures {
        at_temperature $dir $name {
            set codes [lsort -integer $line::codes]
            set bias [bias_run [file join $dir card_$name] $codes {3 0.6}]
            lassign [band_tables $codes [dict get $bias sweeps]] bands error
        }
        dict set tables $name [fill_bands $bands]
        dict set levels $name [dict filter $bias key vmid vwlo vwhi]
        lappend poles [lindex [dict get $bias points] 0 1]
        set worst [expr {max($worst, $error)}]
        lappend notes "[lsort -integer [dict get $measured $name]] at $celsius C"
    }
    clear_line
    set pole [tcl::mathfunc::min {*}$poles]
    set path [file join $dir line_$corner.mod]
    write_card $path line_$corner $tables $levels $pole \
        "line at corner $corner, bands [join $notes {, }] (others scaled), written by benches/fit.tcl (largest delay fit error [format %.2f [expr {100 * $worst}]] %)"
    puts "note: line card with bands [join $notes {, }], [llength [concat {*}[dict values $measured]]] ramps; the ramp can visit bands [lsort -integer $ramp_bands]"
    return $path
}

# One band at the corner's own temperature, for a run that stays in that band: one ramp and the bias run, with
# the pole at the band's own point. The line bench's state is kept for a caller that has measured bands of its
# own, and each band takes the reference of its own period as in line_card. A caller that has measured the
# band's steady delay itself, at its own reference and loads, passes those points ({vctrl delay} pairs), and
# the card is fitted on them instead of on a ramp.
proc fit::band_card {dir corner code volts {points ""}} {
    variable cover
    variable ranges
    set name [temperature_name [env SIGNOFF_TEMP]]
    if {$name eq ""} {
        error "fit: the corner's temperature [env SIGNOFF_TEMP] is none of the card's"
    }
    set kept {}
    foreach variable {codes curves shifts levels fixed_period reference} {
        lappend kept $variable [set line::$variable]
    }
    set kept_cover $cover
    set kept_ranges $ranges
    set line::fixed_period ""
    set line::reference ""
    set failed [catch {
        set window [dict remove [bias_run $dir {} {}] sweeps points]
        set_cover $window
        clear_line
        set line::levels [dict merge $window {supply_ma 0}]
        if {$points eq ""} {
            measure_band $dir $code
        } else {
            held_curve $code $points
        }
        set bias [bias_run $dir [list $code] [list $code $volts]]
        lassign [band_tables [list $code] [dict get $bias sweeps]] bands error
        set path [file join $dir line_$corner.mod]
        write_card $path line_$corner [dict create $name $bands] \
            [dict create $name [dict filter $bias key vmid vwlo vwhi]] [lindex [dict get $bias points] 0 1] \
            "line at corner $corner, band $code at [env SIGNOFF_TEMP] C only[expr {$points eq "" ? "" :\
            ", on [llength $points] held points from\
            [format %.3f [lindex [lsort -real -index 0 $points] 0 0]] to\
            [format %.3f [lindex [lsort -real -index 0 $points] end 0]] V"}],\
            written by benches/fit.tcl (delay fit error [format %.2f [expr {100 * $error}]] %)"
    } message options]
    foreach {variable value} $kept {
        set line::$variable $value
    }
    set cover $kept_cover
    set ranges $kept_ranges
    if {$failed} {
        return -options $options $message
    }
    return $path
}

# FIT ENTRY
proc fit::main {argv} {
    variable root
    variable frequencies
    variable levels
    variable points
    if {$argv eq "-selftest"} {
        if {![selftest]} {
            error "fit: self-test failed"
        }
        return
    }
    set check ""
    foreach {key value} $argv {
        switch -- $key {
            -check {set check $value}
            default {error "fit: unknown option $key"}
        }
    }
    set dir [file normalize [env SIGNOFF_DIR]]
    file mkdir $dir
    set begin [clock milliseconds]

    # window levels, then the lock bands as the logic's search and drift tracking find them
    set levels [dict remove [bias_run $dir {} {}] sweeps points]
    set line::levels [dict merge $levels {supply_ma 0}]
    set_cover $levels
    clear_line
    set locks {}
    foreach frequency $frequencies {
        lappend locks $frequency [lock_band $dir $frequency]
    }

    # points: the lock points, then vwlo, vmid and vwhi of every band in use
    set points {}
    set used {}
    foreach {frequency point} $locks {
        set code [dict get $point code]
        lappend points [dict create kind lock code $code vctrl [dict get $point vctrl] frequency $frequency]
        if {$code ni $used} {
            lappend used $code
        }
    }
    set used [lsort -integer $used]
    foreach code $used {
        foreach level {vwlo vmid vwhi} {
            set volts [dict get $levels $level]
            lappend points [dict create kind $level code $code vctrl $volts \
                frequency [expr {1.0 / [line::delay $code $volts]}]]
        }
    }

    # bias and pole at every point, the pump at that bias, the line gain from the ramps
    set pairs {}
    foreach point $points {
        lappend pairs [dict get $point code] [dict get $point vctrl]
    }
    set bias [bias_run $dir $used $pairs]
    set pairs {}
    foreach point $points values [dict get $bias points] {
        lappend pairs [lindex $values 0] [dict get $point vctrl]
    }
    set pump [pump_run $dir [dict get $levels vmid] $pairs]
    set capacitance [dict get $pump capacitance]
    set updated {}
    foreach point $points values [dict get $bias points] currents [dict get $pump currents] {
        lassign $values ibias pole
        lassign $currents up dn
        set current [expr {0.5 * ($up + $dn)}]
        set gain [line::gain [dict get $point code] [dict get $point vctrl]]
        dict set point ibias $ibias
        dict set point pole $pole
        dict set point up $up
        dict set point dn $dn
        dict set point gain $gain
        dict set point bandwidth [bandwidth $gain $current [dict get $point frequency] $capacitance]
        lappend updated $point
    }
    set points $updated

    # partial card: the bands in use at the corner's temperature
    set name [temperature_name [env SIGNOFF_TEMP]]
    lassign [band_tables $used [dict get $bias sweeps]] bands error
    set poles [lmap point $points {dict get $point pole}]
    set pole [tcl::mathfunc::min {*}$poles]
    if {$name ne ""} {
        write_card [file join $dir line_[env SIGNOFF_CORNER].mod] line_[env SIGNOFF_CORNER] \
            [dict create $name $bands] [dict create $name $levels] $pole \
            "line at corner [env SIGNOFF_CORNER], bands $used at [env SIGNOFF_TEMP] C only, written by benches/fit.tcl"
    }

    # record
    set rows [list "# kind code vctrl_v f_ref_mhz k_ns_per_v ibias_ua iup_ua idn_ua pole_mhz bw_mhz"]
    foreach point $points {
        lappend rows [format "%-5s %d %.4f %.1f %.4f %.1f %.1f %.1f %.1f %.2f" [dict get $point kind] \
            [dict get $point code] [dict get $point vctrl] [expr {1e-6 * [dict get $point frequency]}] \
            [expr {1e9 * [dict get $point gain]}] [expr {1e6 * [dict get $point ibias]}] \
            [expr {1e6 * [dict get $point up]}] [expr {1e6 * [dict get $point dn]}] \
            [expr {1e-6 * [dict get $point pole]}] [expr {1e-6 * [dict get $point bandwidth]}]]
    }
    write [file join $dir fit.txt] [join $rows \n]
    foreach row $rows {
        puts "note: $row"
    }
    puts "note: vctrl node [format %.3f [expr {1e12 * $capacitance}]] pF, bands in use $used,\
        largest delay fit error [format %.2f [expr {100 * $error}]] %,\
        [format %.0f [expr {([clock milliseconds] - $begin) / 1000.0}]] s"

    # figures
    foreach point $points {
        set value [format %.4g [expr {1e-6 * [dict get $point bandwidth]}]]
        if {[dict get $point kind] eq "lock"} {
            puts "bw_mhz = $value"
        } else {
            puts "bw_window_mhz = $value"
        }
    }
    puts "pole_mhz = [format %.4g [expr {1e-6 * $pole}]]"

    # model against transistors at the window points of one band in use, on the card just written
    if {$check ne ""} {
        if {$check ni $used || $name eq ""} {
            error "fit: band $check is not in the card of this corner (bands $used at [env SIGNOFF_TEMP] C)"
        }
        set osdi [file join $dir line.osdi]
        if {[catch {exec openvaf [file join $root model line.va] -o $osdi 2>@1} message] || ![file exists $osdi]} {
            error "fit: openvaf failed on model/line.va: $message"
        }
        set volts [lmap level {vwlo vmid vwhi} {dict get $levels $level}]
        set rows [list "# vctrl_v transistor_ps model_ps difference_pct"]
        foreach row [model_check $dir $osdi [file join $dir line_[env SIGNOFF_CORNER].mod] \
                         line_[env SIGNOFF_CORNER] $check $volts] {
            lassign $row level transistor model
            lappend rows [format "%.4f %.2f %.2f %+.3f" $level [expr {1e12 * $transistor}] [expr {1e12 * $model}] \
                [expr {100 * ($model - $transistor) / $transistor}]]
        }
        write [file join $dir check.txt] [join $rows \n]
        foreach row $rows {
            puts "note: $row"
        }
    }
}

# MODEL AGAINST TRANSISTORS
# Line delay t0 to t8 at a fixed vctrl, summed over the four quarter lines from each rising edge of t0 in the
# last periods, as line::samples pairs them, and averaged. The line takes tens of periods to settle from its
# operating point.
proc fit::held_delay {data period} {
    variable held_periods
    variable held_average
    set from [expr {($held_periods - $held_average - 2) * $period}]
    set flights [measure::flights [measure::tap_crossings $data {0 2 4 6 8} rise] $from]
    set delays [lmap flight $flights {expr {[lindex $flight 1] - [lindex $flight 0]}}]
    if {[llength $delays] < 3} {
        error "fit: [llength $delays] line delays at a held vctrl"
    }
    return [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
}

proc fit::held_deck {dir code volts index} {
    set period [line::band_period $code]
    variable held_periods
    set step [expr {$period / 50}]
    set stop [expr {$held_periods * $period}]
    set deck [file join $dir held$index.sp]
    set data [file join $dir held$index.dat]
    write $deck "[line::head "line delay at a held vctrl, band $code" $code "dc $volts"]
.control
set num_threads=1
tran $step $stop 0 $step
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata $data v(t0p) v(t0n) v(t2p) v(t2n) v(t4p) v(t4n) v(t6p) v(t6n) v(t8p) v(t8n)
.endc
.end"
    return [list $deck $data $period]
}

# The same points on model/line.va with a card: osdi is the compiled model, temperature the value of its
# temperature node.
proc fit::model_deck {dir osdi card name code points celsius} {
    set vdd [env SIGNOFF_VDD]
    set vcc [env SIGNOFF_VCC]
    variable held_periods
    set period 1.25e-9
    set stop [expr {$held_periods * $period}]
    set bits [line::bits $code]
    set text "line model at held vctrl, band $code
.include $card
vphase phase 0 pwl(0 0 $stop [expr {$stop / $period}])
vctl vctrl 0 [lindex $points 0]
vband0 band0 0 [lindex $bits 0]
vband1 band1 0 [lindex $bits 1]
vband2 band2 0 [lindex $bits 2]
vtemp temp 0 $celsius
vvcc vcc 0 $vcc
vvdd vdd 0 $vdd
rbias vdd ibp 1k
nline phase vctrl band0 band1 band2 temp ibp t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n
+ t8p t8n vmid vwlo vwhi vcc 0 $name
.control
pre_osdi $osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
"
    set index 0
    foreach volts $points {
        append text "alter vctl dc = $volts
tran [expr {$period / 200}] $stop
wrdata [file join $dir model$index.dat] v(t0p) v(t0n) v(t2p) v(t2n) v(t4p) v(t4n) v(t6p) v(t6n) v(t8p) v(t8n)
"
        incr index
    }
    append text ".endc\n.end"
    set deck [file join $dir model.sp]
    write $deck $text
    return [list $deck $period]
}

# Returns vctrl, transistor delay and model delay for each point.
proc fit::model_check {dir osdi card name code points} {
    set rows {}
    set index 0
    foreach volts $points {
        lassign [held_deck $dir $code $volts $index] deck data period
        simulate_line $deck
        lappend rows [list $volts [held_delay [measure::read_wrdata $data] $period]]
        incr index
    }
    lassign [model_deck $dir $osdi $card $name $code $points [env SIGNOFF_TEMP]] deck period
    simulate $deck
    set result {}
    set index 0
    foreach row $rows {
        set data [measure::read_wrdata [file join $dir model$index.dat]]
        lappend result [list {*}$row [held_delay $data $period]]
        incr index
    }
    return $result
}

# SELF-TEST
# Known answers with no simulation: the polynomial fit, the bandwidth formula, the card, the search of the
# lock band against line::lock_point over all eight bands, and inputs that must fail.
# The logic's lock band over every band's curve at once, for the self-test: all eight delays at vmid give the
# search's end, and the band whose lock point lies in the window nearest that end in the direction of the
# drift is the lock band.
proc fit::logic_lock {frequency levels} {
    set period [expr {1.0 / $frequency}]
    set slower [lmap code {0 1 2 3 4 5 6 7} {
        expr {[line::delay $code [dict get $levels vmid]] >= $period ? $code : [continue]}
    }]
    set code [expr {[llength $slower] ? [tcl::mathfunc::max {*}$slower] : 0}]
    set volts [line::vctrl_for_delay $code $period]
    set up [expr {$volts eq "" ? [line::delay $code [env SIGNOFF_VDD]] > $period : $volts > [dict get $levels vwhi]}]
    set order [expr {$up ? [lrange {0 1 2 3 4 5 6 7} $code end] : [lreverse [lrange {0 1 2 3 4 5 6 7} 0 $code]]}]
    foreach candidate $order {
        set volts [line::vctrl_for_delay $candidate $period]
        if {$volts ne "" && $volts >= [dict get $levels vwlo] && $volts <= [dict get $levels vwhi]} {
            return [dict create code $candidate vctrl $volts]
        }
    }
    error "fit: no band holds [format %.1f [expr {$period * 1e12}]] ps inside the window"
}

proc fit::selftest {} {
    variable levels
    if {![info exists ::env(SIGNOFF_VDD)]} {
        set ::env(SIGNOFF_VDD) 1.2
    }
    set failures {}
    set count 0
    proc check {name got want tolerance} {
        upvar 1 failures failures count count
        incr count
        if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
            lappend failures "$name: got $got, want $want"
        }
    }
    proc fails {name script} {
        upvar 1 failures failures count count
        incr count
        if {![catch {uplevel 1 $script}]} {
            lappend failures "$name: no error"
        }
    }

    # polynomial: a quartic is recovered exactly, a cubic gets a zero top term
    set want {1.2e-9 -1.0e-9 0.7e-9 3.1e-9 -4.3e-9}
    set samples {}
    for {set i 0} {$i <= 24} {incr i} {
        set volts [expr {0.3 + 0.025 * $i}]
        lappend samples [list $volts [evaluate $want $volts]]
    }
    foreach got [polynomial $samples] value $want k {0 1 2 3 4} {
        check polynomial-c$k $got $value 1e-15
    }
    set samples [lmap sample $samples {list [lindex $sample 0] [expr {2.0 - [lindex $sample 0]}]}]
    set got [polynomial $samples]
    check polynomial-linear-c0 [lindex $got 0] 1.4 1e-12
    check polynomial-linear-c1 [lindex $got 1] -1.0 1e-12
    check polynomial-linear-c4 [lindex $got 4] 0.0 1e-9
    fails polynomial-short {polynomial {{0.5 1.0} {0.6 2.0}}}

    # curve coverage: 0.2 to 1.0 V holds 0.25 to 0.95 V, a gap inside it or a short curve fails
    set curve {}
    for {set i 0} {$i <= 40} {incr i} {
        lappend curve [list [expr {0.2 + 0.02 * $i}] 1e-9]
    }
    check coverage [expr {[catch {check_curve $curve coverage 0.25 0.95 1.25e-9}] == 0}] 1 0
    fails coverage-gap {check_curve [lsearch -all -inline -not -regexp $curve {^0\.[45]}] gap 0.25 0.95 1.25e-9}
    fails coverage-restart {check_curve [lreplace $curve 20 20 {0.6 9e-9}] restart 0.25 0.95 1.25e-9}
    fails coverage-short {check_curve [lrange $curve 0 20] short 0.25 0.95 1.25e-9}

    # lag fit on halves that hold from 0.25 V only: up moved 60 mV to higher vctrl, down 60 mV to lower
    set up {}
    set down {}
    for {set i 0} {$i <= 50} {incr i} {
        set volts [expr {0.25 + 0.95 * $i / 50.0}]
        lappend up [list $volts [line::synthetic_delay 3 [expr {$volts - 0.06}]]]
        lappend down [list $volts [line::synthetic_delay 3 [expr {$volts + 0.06}]]]
    }
    check lag [lag $up $down 0.25 1.2] 0.06 0.002
    fails lag-short {lag $up $down 0.6 0.7}

    # bandwidth: 1 ns/V, 300 uA, 800 MHz, 3 pF give 12.7 MHz
    check bandwidth [expr {1e-6 * [bandwidth 1e-9 300e-6 800e6 3e-12]}] 12.732 0.001
    check bandwidth-order [expr {1e-6 * [bandwidth 2e-9 300e-6 800e6 6e-12]}] 12.732 0.001

    # card: five coefficients a table, levels by temperature, and a number on every line
    set path [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] fit_selftest_[pid].mod]
    write_card $path line_test [dict create hot [dict create 3 [list $want $want]]] \
        [dict create hot {vmid 0.6 vwlo 0.37 vwhi 0.83}] 1.5e8 "test card"
    set file [open $path]
    set text [read $file]
    close $file
    file delete $path
    check card-lines [regexp -all -line {^\+ (delay|bias)_b3_hot_c\d = \S+$} $text] 10 0
    check card-pole [regexp -line {^\+ pole = 1.5e\+08$} $text] 1 0
    check card-vwlo [regexp -line {^\+ vwlo_hot = 0.370000$} $text] 1 0
    check card-name [regexp -line {^\.model line_test line$} $text] 1 0

    # lock band search on the synthetic line of line.tcl, against lock_point over all bands
    set saved [info body measure_band]
    proc measure_band {dir code} {
        set curve {}
        for {set i 0} {$i <= 120} {incr i} {
            set volts [expr {1.2 * $i / 120.0}]
            lappend curve [list $volts [line::synthetic_delay $code $volts]]
        }
        dict set line::curves $code [list $curve $curve $curve $curve]
        dict set line::shifts $code {0.0 0.0}
        if {$code ni $line::codes} {
            lappend line::codes $code
        }
    }
    set levels [dict create vmid 0.6 vwlo 0.425 vwhi 0.775]
    set line::levels [dict merge $levels {supply_ma 0}]
    foreach frequency {700e6 760e6 800e6 840e6 900e6 1000e6} {
        clear_line
        measure_band . 3
        set found [lock_band . $frequency]
        set ramps [llength $line::codes]
        clear_line
        foreach code {0 1 2 3 4 5 6 7} {
            measure_band . $code
        }
        set best [logic_lock $frequency $levels]
        set mhz [expr {round($frequency * 1e-6)}]
        check lock-band-$mhz [dict get $found code] [dict get $best code] 0
        check lock-vctrl-$mhz [dict get $found vctrl] [dict get $best vctrl] 1e-9
        if {$ramps > 5} {
            lappend failures "lock-ramps-$mhz: $ramps ramps"
        }
    }
    clear_line
    fails lock-band-none {measure_band . 3; lock_band . 2e9}

    # search of the logic on the synthetic line, where band 3 holds 1.25 ns at vmid: at 800 MHz band 4 is too
    # fast, 2 too slow and 3 within the margin, at 1.4 GHz every band is too slow and band 7 steps nowhere
    clear_line
    check search-800 [expr {[lsort -integer [search_ends . room 800e6]] eq {2 3}}] 1 0
    check search-800-trials [expr {[lsort -integer $line::codes] eq {2 3 4}}] 1 0
    clear_line
    check search-1400 [search_ends . room 1.4e9] 7 0
    check tracking-1400 [llength [tracking_steps . room 7 1.4e9]] 0 0
    check tracking-1400-band-6 [tracking_steps . room 6 1.4e9] 7 0
    check tracking-600-band-0 [llength [tracking_steps . room 0 600e6]] 0 0
    check tracking-600-band-1 [tracking_steps . room 1 600e6] 0 0
    proc measure_band {dir code} $saved
    clear_line
    set levels {}
    set line::levels {}

    # fill of band 5 from band 3: delay by (11/9)^-0.65, bias by 11/9
    set filled [fill_bands [dict create 3 {{1.0 2.0 0 0 0} {9.0 0 0 0 0}} 7 {{0.5 0 0 0 0} {13.0 0 0 0 0}}]]
    check fill-delay [lindex [dict get $filled 4] 0 0] [expr {pow(10.0 / 9, -0.65)}] 1e-12
    check fill-slope [lindex [dict get $filled 4] 0 1] [expr {2.0 * pow(10.0 / 9, -0.65)}] 1e-12
    check fill-bias [lindex [dict get $filled 4] 1 0] 10.0 1e-12
    check fill-upper [lindex [dict get $filled 6] 1 0] 12.0 1e-12
    check fill-count [dict size $filled] 8 0
    check fill-kept [lindex [dict get $filled 7] 0 0] 0.5 0

    # garbled logs
    fails value-missing {value "iup_0 = \n" iup_0}
    fails value-text {value "cnode = nan\n" cnode}

    foreach failure $failures {
        puts "selftest failed: $failure"
    }
    puts "selftest: [expr {$count - [llength $failures]}] passed, [llength $failures] failed"
    return [expr {[llength $failures] == 0}]
}

if {[info script] eq $::argv0} {
    if {[catch {fit::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
