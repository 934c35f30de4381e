#!/usr/bin/env tclsh

namespace eval pfd {
    variable root [pwd]

    # reference: 840 MHz CML taps of the line, 250 mV a side, on the tap's own 1.67 kohm and 136 fF
    variable period [expr {1.0 / 840e6}]
    variable swing 0.25
    variable edge 20e-12
    variable tap_r 1.67e3
    variable tap_c 136e-15
    variable start 0.3e-9

    # pump bias and vmid from the bias run of the corner, the sign and window runs taking the lowest ibias
    variable ibias
    variable vmid

    # ibias of the operating point that starts every deck
    variable start_ibias 150e-6

    # ibp of linebias into the pump's ibias pin, which sits at 0.55 to 0.85 V (the sink moves under 1 % there)
    variable ibp_volts 0.6
    variable codes {0 1 2 3 4 5 6 7}

    # phase errors of the sign run in periods. Each segment runs one cycle to settle and two to measure.
    # The order never shortens an fb period by more than 0.2 T, so no fb edge overtakes the reset of
    # the one before it.
    variable warm {-0.05 -0.05}
    variable segments {-0.05 0.05 0.1 0.4 {0.2 0 -0.2} -0.4 -0.1}
    variable checked {-0.05 0.05 0.1 0.4 -0.4 -0.1}

    # window search: bisection over 0 to 128 ps, to 2 ps
    variable window_range 128e-12
    variable window_steps 6

    # node shunts tried in turn after a deck's own setting loses the operating point
    variable retry_aids {{option rshunt=1e10} {option rshunt=1e9}}
}
source [file join [file dirname [file normalize [info script]]] spice.tcl]
namespace eval pfd {
    namespace import ::spice::env ::spice::has_subckt ::spice::simulate ::spice::value
}

proc pfd::write {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# RETRY
# body holds @AID@ where the deck's own option line goes, and first is that line, so a deck that solves runs
# exactly as it did before. A deck that loses its operating point (a NaN in the self-heating node of an
# npn13G2 in ireference) runs again with each shunt of retry_aids in turn. At slow_cold the bias deck lost
# band 7 at vwhi with 1 Tohm and solved every point with 1 Gohm, which carries at most 2.5 nA.
proc pfd::solve {deck body first} {
    variable retry_aids
    if {[string first @AID@ $body] < 0 || [string first "\n.endc" $body] < 0} {
        error "pfd: [file tail $deck] has no place for a convergence aid"
    }
    set body [string map [list "\n.endc" "\nwrnodev @STATE@\n.endc"] $body]
    set retries $spice::retries
    set text [simulate $deck $body [concat [list $first] $retry_aids]]
    if {$spice::retries > $retries} {
        set served [spice::served_aid $deck $retry_aids $first]
        puts "note: [file tail $deck] ran with '$served' after losing its operating point"
    }
    return $text
}

# CML SOURCES
# The p side is a PWL square with 20 ps edges, driven into the tap's load resistance and node capacitance,
# so the converter sees the rounded edge of a real line tap.
proc pfd::pwl {edges high low invert} {
    variable edge
    set level [expr {[lindex $edges 1] ^ $invert ? 0 : 1}]
    set points [list 0 [expr {$level ? $high : $low}]]
    foreach {time rising} $edges {
        set next [expr {$rising ^ $invert}]
        lappend points [format %.6e $time] [expr {$level ? $high : $low}]
        lappend points [format %.6e [expr {$time + $edge}]] [expr {$next ? $high : $low}]
        set level $next
    }
    return $points
}

proc pfd::cml {name edges p n} {
    variable swing
    variable tap_r
    variable tap_c
    set vcc [env SIGNOFF_VCC]
    set high $vcc
    set low [expr {$vcc - $swing}]
    set text ""
    append text "v${name}p s${name}p 0 pwl([pwl $edges $high $low 0])\n"
    append text "v${name}n s${name}n 0 pwl([pwl $edges $high $low 1])\n"
    append text "r${name}p s${name}p $p $tap_r\nr${name}n s${name}n $n $tap_r\n"
    append text "c${name}p $p 0 $tap_c\nc${name}n $n 0 $tap_c\n"
    return $text
}

# rising and falling edges of a 50 % clock, one cycle for each phase error (in periods)
proc pfd::clock_edges {errors {phase 0}} {
    variable period
    variable start
    set edges {}
    set k 0
    foreach error $errors {
        set time [expr {$start + ($k + $error + $phase) * $period}]
        lappend edges $time 1 [expr {$time + $period / 2}] 0
        incr k
    }
    return $edges
}

# ideal edge of cycle k of a clock with these errors
proc pfd::edge_time {errors k} {
    variable period
    variable start
    return [expr {$start + ($k + [lindex $errors $k]) * $period}]
}

# DECK
# ref, fb and h (taps t0, t8 and t3) each go through a c2c, the pump with its capacitor loads vctrl, and the
# pfd outputs carry their wires to the pump and the logic.
proc pfd::deck {title errors enable control {parts all}} {
    variable root
    variable period
    variable ibias
    variable vmid
    set vdd [env SIGNOFF_VDD]
    set vcc [env SIGNOFF_VCC]
    set zero [lrepeat [llength $errors] 0]
    set text "$title\n.include [env SIGNOFF_HEADER]\n.include [env SIGNOFF_NETLIST]\n"
    if {![has_subckt sg13g2_inv_1]} {
        append text ".include [file join [env PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]\n"
    }
    if {![has_subckt pump]} {
        error "pfd: the pump is not in the netlist"
    }
    append text "vvcc vcc 0 $vcc\nvvdd vdd 0 $vdd\nvvddp vddp 0 $vdd\n"
    append text [cml ref [clock_edges $zero] t0p t0n]
    append text [cml fb [clock_edges $errors] t8p t8n]
    append text [cml h [clock_edges $zero 0.375] t3p t3n]
    append text "xref t0p t0n ref vcc vdd 0 c2c\nxfb t8p t8n fb vcc vdd 0 c2c\nxh t3p t3n h vcc vdd 0 c2c\n"
    if {$parts ne "all"} {
        append text "vup up 0 0\nvupb upb 0 $vdd\nvdn dn 0 0\nvdnb dnb 0 $vdd\nvhold hold 0 $vdd
vmid vmid 0 $vmid
iibias ibias 0 $ibias
xpump up upb dn dnb hold vctrl vmid ibias vdd 0 pump
.control\nset num_threads=1\n$control\n.endc\n.end\n"
        return $text
    }
    if {$enable eq ""} {
        append text "ven en 0 0\nvhold hold 0 $vdd\n"
    } else {
        set after [expr {$enable + 50e-12}]
        append text "ven en 0 pwl(0 0 $enable 0 $after $vdd)\n"
        append text "vhold hold 0 pwl(0 $vdd $enable $vdd $after 0)\n"
    }
    append text "xp ref fb h en up upb dn dnb el harm wa wb refclk vddp 0 pfd
xpump up upb dn dnb hold vctrl vmid ibias vdd 0 pump
vmid vmid 0 $vmid
iibias ibias 0 $ibias
cw_up up 0 5f
cw_upb upb 0 5f
cw_dn dn 0 5f
cw_dnb dnb 0 5f
xlel lel el vdd 0 sg13g2_inv_1
xlharm lharm harm vdd 0 sg13g2_inv_1
xlwa lwa wa vdd 0 sg13g2_inv_1
xlwb lwb wb vdd 0 sg13g2_inv_1
xlclk lclk refclk vdd 0 sg13g2_inv_1
cw_el el 0 5f
cw_harm harm 0 5f
cw_wa wa 0 5f
cw_wb wb 0 5f
cw_refclk refclk 0 10f
"
    append text ".control\nset num_threads=1\n$control\n.endc\n.end\n"
    return $text
}

# OPERATING POINT
# Once, as node sets for every later deck of this corner. The converters and the pump with its inputs held
# go first: with their node voltages as a start the whole circuit converges, where at ff it failed from
# nothing (the self-heating nodes of the npn13G2 went to NaN). Both decks solve with KLU and 1 Tohm on every
# node, as the bias run does, and at 150 uA of ibias, because with the lowest ibias of ff (73 uA) the whole
# circuit lost the operating point in every stepping mode. The later decks start from it at their own ibias.
proc pfd::operating_point {dir errors} {
    variable ibias
    variable start_ibias
    set in_use $ibias
    set ibias $start_ibias
    set solve "option klu\n@AID@\nop"
    set start_ic [file join $dir pfd_op_inputs.ic]
    file delete $start_ic
    set deck [file join $dir pfd_op_inputs.sp]
    solve $deck [deck "* pfd bench: operating point of the converters and the pump" $errors "" \
        "$solve\nwrnodev pfd_op_inputs.ic" inputs] "option rshunt=1e12"
    if {![file exists $start_ic]} {
        error "pfd: the converters' operating point wrote no node voltages"
    }
    set file [open $start_ic]
    set text [read $file]
    close $file
    set start [file join $dir pfd_op_inputs.inc]
    write $start [regsub -all -line {^\.ic } $text {.nodeset }]

    set ic [file join $dir pfd_op.ic]
    file delete $ic
    set deck [file join $dir pfd_op.sp]
    solve $deck [with_nodeset [deck "* pfd bench: operating point" $errors "" "$solve\nwrnodev pfd_op.ic"] $start] \
        "option rshunt=1e12"
    if {![file exists $ic]} {
        error "pfd: the operating point wrote no node voltages"
    }
    set file [open $ic]
    set text [read $file]
    close $file
    set nodeset [file join $dir pfd_nodeset.inc]
    write $nodeset [regsub -all -line {^\.ic } $text {.nodeset }]
    set ibias $in_use
    return $nodeset
}

proc pfd::with_nodeset {text nodeset} {
    return [string map [list ".control\n" ".include $nodeset\n.control\n"] $text]
}

# SIGN AND RESET LOOP
proc pfd::sign_errors_list {} {
    variable warm
    variable segments
    set errors $warm
    foreach segment $segments {
        if {[llength $segment] > 1} {
            lappend errors {*}$segment
        } else {
            lappend errors $segment $segment $segment
        }
    }
    lappend errors [lindex $errors end]
    return $errors
}

proc pfd::sign_run {dir nodeset} {
    variable period
    variable start
    variable warm
    variable segments
    set vdd [env SIGNOFF_VDD]
    set errors [sign_errors_list]
    set stop [expr {$start + [llength $errors] * $period}]
    set step [expr {$period / 50}]
    set control "@AID@\ntran $step $stop\n"
    set cycles {}
    set k [llength $warm]
    set index 0
    foreach segment $segments {
        if {[llength $segment] > 1} {
            incr k [llength $segment]
            continue
        }
        # vctrl a little before the ideal ref edges that open and close the two measured cycles
        set from [expr {$start + ($k + 1 - 0.45) * $period}]
        set to [expr {$from + 2 * $period}]
        append control "meas tran vstart$index find v(vctrl) at=$from\nmeas tran vend$index find v(vctrl) at=$to\n"
        foreach cycle {1 2} {
            set n [expr {$k + $cycle}]
            set name ${index}_$cycle
            set tref [expr {[edge_time [lrepeat [llength $errors] 0] $n] - 0.2 * $period}]
            set tfb [expr {[edge_time $errors $n] - 0.2 * $period}]
            append control "meas tran tref$name when v(ref)=[expr {$vdd / 2}] rise=1 td=$tref
meas tran tfb$name when v(fb)=[expr {$vdd / 2}] rise=1 td=$tfb
let late$name = (tref$name + tfb$name + abs(tref$name - tfb$name)) / 2
meas tran trst$name when v(xp.rb)=[expr {$vdd / 2}] rise=1 td=\$&late$name
meas tran tup$name when v(up)=[expr {$vdd / 2}] fall=1 td=\$&late$name
meas tran tdn$name when v(dn)=[expr {$vdd / 2}] fall=1 td=\$&late$name
print late$name
"
            lappend cycles $name
        }
        incr k 3
        incr index
    }
    set first [expr {$start + 3 * $period}]
    append control "meas tran ipfd avg i(vvddp) from=$first to=[expr {$first + 6 * $period}]\n"
    set deck [file join $dir pfd_sign.sp]
    set text [solve $deck [with_nodeset [deck "* pfd bench: sign of the charge and reset loop" $errors \
        [expr {$start + 0.7 * $period}] $control] $nodeset] ""]

    set result [dict create]
    set loop 0
    foreach name $cycles {
        set late [value $text late$name]
        set done [expr {max([value $text trst$name], [value $text tup$name], [value $text tdn$name])}]
        set loop [expr {max($loop, $done - $late)}]
    }
    dict set result loop $loop
    set deltas {}
    for {set i 0} {$i < $index} {incr i} {
        lappend deltas [expr {[value $text vend$i] - [value $text vstart$i]}]
    }
    dict set result deltas $deltas
    dict set result current [expr {-[value $text ipfd]}]
    return $result
}

# sign errors: fb late (positive error) must raise vctrl
proc pfd::count_sign_errors {errors deltas} {
    if {[llength $errors] != [llength $deltas]} {
        error "pfd: [llength $errors] phase errors against [llength $deltas] charges"
    }
    set wrong 0
    foreach error $errors delta $deltas {
        if {$error == 0 || $error * $delta <= 0} {
            incr wrong
        }
    }
    return $wrong
}

# WINDOW
# Two cycles with fb late by ea, then two with fb early by eb. wa is read late in the second cycle and
# wb late in the fourth, well after the sampler's clock and before the next one.
proc pfd::window_probe {dir nodeset index ea eb} {
    variable period
    variable start
    set errors [list $ea $ea -$eb -$eb]
    set errors [lmap e $errors {expr {$e / $period}}]
    set stop [expr {$start + 4 * $period}]
    set step [expr {$period / 50}]
    set control "@AID@
tran $step $stop
meas tran va find v(wa) at=[expr {$start + 1.85 * $period}]
meas tran vb find v(wb) at=[expr {$start + 3.85 * $period}]"
    set deck [file join $dir pfd_window$index.sp]
    set text [solve $deck [with_nodeset [deck "* pfd bench: window probe" $errors "" $control] $nodeset] ""]
    set vdd [env SIGNOFF_VDD]
    return [list [expr {[value $text va] > $vdd / 2}] [expr {[value $text vb] > $vdd / 2}]]
}

# wa is 1 while fb is less late than the window edge, wb while fb is less early. Both searches share the runs.
proc pfd::window {dir nodeset} {
    variable window_range
    variable window_steps
    set a [list 0 $window_range]
    set b [list 0 $window_range]
    for {set i 0} {$i < $window_steps} {incr i} {
        set ea [expr {([lindex $a 0] + [lindex $a 1]) / 2}]
        set eb [expr {([lindex $b 0] + [lindex $b 1]) / 2}]
        lassign [window_probe $dir $nodeset $i $ea $eb] inside_a inside_b
        set a [expr {$inside_a ? [list $ea [lindex $a 1]] : [list [lindex $a 0] $ea]}]
        set b [expr {$inside_b ? [list $eb [lindex $b 1]] : [list [lindex $b 0] $eb]}]
    }
    foreach side {a b} {
        lassign [set $side] low high
        if {$low == 0 || $high == $window_range} {
            error "pfd: window edge $side not inside 0 to [expr {$window_range * 1e12}] ps"
        }
    }
    return [list [expr {([lindex $a 0] + [lindex $a 1]) / 2}] [expr {([lindex $b 0] + [lindex $b 1]) / 2}]]
}

# BIAS RANGE
# ibias is x I_band. The band DAC and the v2i of linebias set it, so its range at the corner is taken over
# every code with vctrl at both window edges, which linebias itself gives. KLU with 1 Tohm on every node finds
# the operating point of the reference, as in the line bench.
proc pfd::bias_range {dir} {
    variable ibp_volts
    variable codes
    foreach cell {ireference banddac linebias} {
        if {![has_subckt $cell]} {
            error "pfd: $cell is not in the netlist"
        }
    }
    set vdd [env SIGNOFF_VDD]
    set vcc [env SIGNOFF_VCC]
    set text "* pfd bench: pump bias current over the bands at the window edges
.include [env SIGNOFF_HEADER]
.include [env SIGNOFF_NETLIST]
vvcc vcc 0 $vcc
vvdd vdd 0 $vdd
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vctl vctrl 0 0.6
vibp ibp 0 $ibp_volts
xref pbias nbias vcc 0 ireference
xdac ix iband band0 band1 band2 vdd 0 banddac
xbias vctrl vmid vwlo vwhi ibp ix iband vtb vpg pbias nbias vcc 0 linebias
.control
set num_threads=1
option klu
@AID@
op
let level_vmid = v(vmid)
let level_vwlo = v(vwlo)
let level_vwhi = v(vwhi)
print level_vmid level_vwlo level_vwhi
set level_vwlo = \$&level_vwlo
set level_vwhi = \$&level_vwhi
"
    foreach edge {vwlo vwhi} {
        append text "alter vctl dc = \$level_$edge\n"
        foreach code $codes {
            foreach bit {0 1 2} {
                append text "alter vband$bit dc = [expr {($code >> $bit) & 1 ? $vdd : 0}]\n"
            }
            append text "op\nlet ibias_${edge}_$code = -i(vibp)\nprint ibias_${edge}_$code\n"
        }
    }
    append text ".endc\n.end\n"
    set deck [file join $dir pfd_bias.sp]
    set log [solve $deck $text "option rshunt=1e12"]

    set range [dict create]
    foreach level {vmid vwlo vwhi} {
        dict set range $level [value $log level_$level]
    }
    set low {}
    set high {}
    foreach edge {vwlo vwhi} {
        foreach code $codes {
            set current [value $log ibias_${edge}_$code]
            if {$current <= 0} {
                error "pfd: no bias current at code $code and $edge"
            }
            if {$low eq "" || $current < [lindex $low 0]} {
                set low [list $current $code $edge]
            }
            if {$high eq "" || $current > [lindex $high 0]} {
                set high [list $current $code $edge]
            }
        }
    }
    dict set range low $low
    dict set range high $high
    return $range
}

# UP AND DN MATCH AND HEADROOM
# The pump alone at the lowest and highest ibias of the corner, with vctrl forced to either window edge.
# Headroom is the drain-source voltage of the main source (UP on) and of the main sink (DN on) less the
# saturation voltage that the PSP model gives it (vdss), the least of the two over the four points.
proc pfd::pump_points {dir range} {
    set vdd [env SIGNOFF_VDD]
    set vmid [dict get $range vmid]
    set text "* pfd bench: pump up and dn currents and headroom at the window edges\n"
    append text ".include [env SIGNOFF_HEADER]\n.include [env SIGNOFF_NETLIST]\n"
    if {![has_subckt sg13g2_inv_1]} {
        append text ".include [file join [env PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]\n"
    }
    if {![has_subckt pump]} {
        error "pfd: the pump is not in the netlist"
    }
    append text "vvdd vdd 0 $vdd
vup up 0 0
vupb upb 0 $vdd
vdn dn 0 0
vdnb dnb 0 $vdd
vhold hold 0 0
vforce vctrl 0 $vmid
vmid vmid 0 $vmid
iibias ibias 0 [lindex [dict get $range low] 0]
xpump up upb dn dnb hold vctrl vmid ibias vdd 0 pump
.control
set num_threads=1
@AID@
"
    set points {}
    set index 0
    foreach end {low high} {
        set current [lindex [dict get $range $end] 0]
        foreach edge {vwlo vwhi} {
            set volts [dict get $range $edge]
            append text "alter iibias dc = $current
alter vforce dc = $volts
alter vup dc = $vdd
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $vdd
op
let iup$index = i(vforce)
let source$index = v(vdd) - v(xpump.srcp) - @n.xpump.xpsrc.nsg13_lv_pmos\[vdss\]
print iup$index source$index
alter vup dc = 0
alter vupb dc = $vdd
alter vdn dc = $vdd
alter vdnb dc = 0
op
let idn$index = -i(vforce)
let sink$index = v(xpump.srcn) - @n.xpump.xnsnk.nsg13_lv_nmos\[vdss\]
print idn$index sink$index
"
            lappend points [list $end $current $edge $volts]
            incr index
        }
    }
    append text ".endc\n.end\n"
    set deck [file join $dir pfd_updn.sp]
    set log [solve $deck $text ""]

    set worst 0
    set headroom ""
    set rows {}
    for {set i 0} {$i < $index} {incr i} {
        set up [value $log iup$i]
        set dn [value $log idn$i]
        if {$up <= 0 || $dn <= 0} {
            error "pfd: pump current of the wrong sign at point $i (up $up, dn $dn)"
        }
        set mismatch [expr {200.0 * abs($up - $dn) / ($up + $dn)}]
        set margin [expr {min([value $log source$i], [value $log sink$i])}]
        set worst [expr {max($worst, $mismatch)}]
        set headroom [expr {$headroom eq "" ? $margin : min($headroom, $margin)}]
        lassign [lindex $points $i] end current edge volts
        set line {%s ibias %.1f uA, vctrl %.3f V: up %.1f uA, dn %.1f uA, %.3f %%, source %.0f mV, sink %.0f mV}
        lappend rows [format $line \
            $end [expr {$current * 1e6}] $volts [expr {$up * 1e6}] [expr {$dn * 1e6}] $mismatch \
            [expr {[value $log source$i] * 1e3}] [expr {[value $log sink$i] * 1e3}]]
    }
    return [dict create mismatch $worst headroom $headroom rows $rows]
}

proc pfd::main {} {
    variable checked
    variable ibias
    variable vmid
    set dir [file normalize [env SIGNOFF_DIR]]
    file mkdir $dir
    set begin [clock milliseconds]

    set range [bias_range $dir]
    set ibias [lindex [dict get $range low] 0]
    set vmid [dict get $range vmid]
    set pump [pump_points $dir $range]
    set nodeset [operating_point $dir [sign_errors_list]]
    set sign [sign_run $dir $nodeset]
    lassign [window $dir $nodeset] late early

    foreach end {low high} {
        lassign [dict get $range $end] current code edge
        puts "note: $end ibias [format %.1f [expr {$current * 1e6}]] uA at code $code and $edge"
    }
    foreach row [dict get $pump rows] {
        puts "note: $row"
    }
    puts "note: pfd supply current [format %.0f [expr {[dict get $sign current] * 1e6}]] uA at 840 MHz"
    puts "note: vctrl change over two cycles, mV: [join [lmap e $checked d [dict get $sign deltas] {
        format {%+.2f T %+.1f} $e [expr {$d * 1e3}]}] {, }]"
    puts "note: [format %.0f [expr {([clock milliseconds] - $begin) / 1000.0}]] s of simulation"
    puts "reset_loop_ns = [format %.4f [expr {[dict get $sign loop] * 1e9}]]"
    puts "window_early_ps = [format %.1f [expr {$early * 1e12}]]"
    puts "window_late_ps = [format %.1f [expr {$late * 1e12}]]"
    puts "sign_errors = [count_sign_errors $checked [dict get $sign deltas]]"
    puts "updn_mismatch_pct = [format %.3f [dict get $pump mismatch]]"
    puts "headroom_mv = [format %.1f [expr {[dict get $pump headroom] * 1e3}]]"
    puts "ibias_low_ua = [format %.2f [expr {[lindex [dict get $range low] 0] * 1e6}]]"
    puts "ibias_high_ua = [format %.2f [expr {[lindex [dict get $range high] 0] * 1e6}]]"
    foreach level {vmid vwlo vwhi} {
        puts "$level = [format %.4f [dict get $range $level]]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pfd::main} message]} {
        puts stderr $message
        exit 1
    }
}
