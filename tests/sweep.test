package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set env(SIGNOFF_VDD) 1.2
set env(SIGNOFF_CORNER) tt

test sweep-0 {benches/sweep.tcl sources} -body {
    source [file join $here .. benches sweep.tcl]
    string cat ok
} -result ok

proc numbers_match {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($e - $a) > 1e-6 * abs($e) + 1e-9} {
            return 0
        }
    }
    return 1
}
customMatch numbers numbers_match

# BAND SEARCH
# Delays in ps at vmid that fall by 60 ps a band: 1280 in band 2 and 1220 in band 3 around 1250 ps.
proc falling {code} {
    return [expr {1e-12 * (1400 - 60 * $code)}]
}
proc constant {delay code} {
    return $delay
}

test search-1.1 {keeps the fastest band still slower than the period} -body {
    lindex [sweep::search_code falling 1.25e-9] 0
} -result 2

test search-1.2 {trials of the top bit down} -body {
    dict keys [lindex [sweep::search_code falling 1.25e-9] 1]
} -result {4 2 3}

test search-1.3 {every band too fast ends at band 0} -body {
    lindex [sweep::search_code {constant 1.0e-9} 1.25e-9] 0
} -result 0

test search-1.4 {every band too slow ends at band 7} -body {
    lindex [sweep::search_code {constant 1.5e-9} 1.25e-9] 0
} -result 7

test search-1.5 {a delay of exactly one period counts as too slow} -body {
    lindex [sweep::search_code {constant 1.25e-9} 1.25e-9] 0
} -result 7

test search-2.1 {a failing trial fails the search} -body {
    sweep::search_code {error "no edges"} 1.25e-9
} -returnCodes error -result {no edges}

# DRIFT STEPS
test drift-1.1 {above vwhi steps up, below vwlo steps down, inside holds} -body {
    lmap volts {0.80 0.40 0.60} {sweep::drift $volts 0.425 0.775}
} -result {1 -1 0}

test drift-1.2 {no lock point: a band too slow steps up, one too fast steps down} -body {
    list [sweep::drift "" 0.425 0.775 1] [sweep::drift "" 0.425 0.775 0]
} -result {1 -1}

# BAND FIGURES
# A stand-in line: (1000 - 50 code) ps at vmid, falling with vctrl by lower and upper fractions a volt.
namespace eval stand {
    variable lower 0.45
    variable upper 0.45
}
proc line::delay {code volts} {
    set slope [expr {$volts < 0.6 ? $::stand::lower : $::stand::upper}]
    return [expr {1e-12 * (1000 - 50 * $code) * (1 - $slope * ($volts - 0.6))}]
}
proc line::level {name} {
    return [dict get {vwlo 0.4 vmid 0.6 vwhi 0.8} $name]
}

test band-1.1 {delays, window tuning, gain and reference span of band 0} -body {
    set result [sweep::band_figures 0 {}]
    lmap key {delay_vwlo_ps delay_vmid_ps delay_vwhi_ps window_low_pct window_high_pct tuning_pct gain_ns_per_v
              f_low_mhz f_high_mhz} {dict get $result $key}
} -match numbers -result {1090 1000 910 9 -9 27 0.45 917.4312 1098.9011}

test band-1.2 {27 % of tuning passes} -body {
    dict get [sweep::band_figures 0 {}] failures
} -result {}

test band-1.3 {overlap with the band below, narrower band this one} -body {
    dict get [sweep::band_figures 1 {1.1e-9 0.9e-9}] overlap
} -match numbers -result 0.792398

test band-1.4 {overlap with the band below, narrower band that one} -body {
    dict get [sweep::band_figures 1 {1.1e-9 0.95e-9}] overlap
} -match numbers -result 0.57

test band-2.1 {the low rail sets the tuning} -setup {
    set stand::lower 0.6
    set stand::upper 0.2
} -body {
    set result [sweep::band_figures 0 {}]
    list [format %.1f [dict get $result tuning_pct]] [dict get $result failures]
} -cleanup {
    set stand::lower 0.45
    set stand::upper 0.45
} -result {36.0 {{tuning 36.0 % over 30.0 %}}}

test band-2.2 {the high rail sets the tuning} -setup {
    set stand::lower 0.2
    set stand::upper 0.6
} -body {
    format %.1f [dict get [sweep::band_figures 0 {}] tuning_pct]
} -cleanup {
    set stand::lower 0.45
    set stand::upper 0.45
} -result 36.0

test band-2.3 {an overlap under a third fails} -body {
    dict get [sweep::band_figures 1 {1.2e-9 0.99e-9}] failures
} -result {{overlap 0.266 with band 0 under 0.3333}}

# OUTPUT AND COUNT LIMITS
test output-1.1 {each mode at its multiple of 800 MHz passes} -body {
    list [sweep::output_failures 1x 0.8 50.2 800e6] [sweep::output_failures 2x 1.6 48 800e6] \
        [sweep::output_failures 4x 3.2 47 800e6]
} -result {{} {} {}}

test output-1.2 {4x at half its frequency fails} -body {
    sweep::output_failures 4x 1.6 47 800e6
} -result {{4x at 1.6000 GHz}}

test output-1.3 {an output off by 0.6 % fails on either side} -body {
    list [sweep::output_failures 2x 1.5904 50 800e6] [sweep::output_failures 2x 1.6096 50 800e6]
} -result {{{2x at 1.5904 GHz}} {{2x at 1.6096 GHz}}}

test output-1.4 {only the 4x duty has a limit, on both sides} -body {
    list [sweep::output_failures 2x 1.6 40 800e6] [sweep::output_failures 4x 3.2 44.9 800e6] \
        [sweep::output_failures 4x 3.2 55.1 800e6]
} -result {{} {{4x duty 44.90 %}} {{4x duty 55.10 %}}}

test count-1.1 {counts within one of 64, 128 and 256 pass} -body {
    list [sweep::count_failures 1x 63 0] [sweep::count_failures 2x 129 0] [sweep::count_failures 4x 256 0]
} -result {{} {} {}}

test count-1.2 {a count of another mode, two off or with the flag fails} -body {
    list [sweep::count_failures 4x 128 0] [sweep::count_failures 1x 66 0] [sweep::count_failures 2x 128 1]
} -result {{{4x count 128, flag 0}} {{1x count 66, flag 0}} {{2x count 128, flag 1}}}

test agreement-1.1 {lock points within 20 mV agree, on either side} -body {
    list [sweep::agreement_failures 0.627 0.630] [sweep::agreement_failures 0.630 0.612]
} -result {{} {}}

test agreement-1.2 {lock points 45 mV apart fail, on either side} -body {
    list [sweep::agreement_failures 0.720 0.675] [sweep::agreement_failures 0.675 0.720]
} -result {{{the lock band ramp locks at 0.720 V and the combiner runs at 0.675 V}} {{the lock band ramp locks at 0.675 V and the combiner runs at 0.720 V}}}

test ramp-1.1 {a lag fit inside the scan is sound} -body {
    sweep::ramp_sound {0.081 0.14}
} -result 1

test ramp-1.2 {a lag fit above 0.25 V is not, in either edge sense} -body {
    list [sweep::ramp_sound {0.294 0.14}] [sweep::ramp_sound {0.14 0.294}] [sweep::ramp_sound 0.31] \
        [sweep::ramp_sound {0.251 0.2}]
} -result {0 0 0 0}

# POINTS
test point-1.1 {a point that fails is kept with its reason} -setup {
    set sweep::points {}
} -body {
    sweep::point ref760 {reference_mhz 760} {error "loop: band 0 does not reach one period"}
    set result [lindex $sweep::points 0]
    list [dict get $result point] [dict get $result reference_mhz] [dict get $result failures]
} -cleanup {
    set sweep::points {}
} -result {ref760 760 {{loop: band 0 does not reach one period}}}

# RECORD
proc write_points {path lines} {
    set file [open $path w]
    puts $file [join $lines \n]
    close $file
}
set head {sweep mode corner tt cpu_total_s 400 shared {}}
set good [list point ref800 reference_mhz 800 bands {4 2 3} lock_us 2.137 lock_code 3 count_1x 64 count_2x 128 \
    count_4x 256 flag_1x 0 flag_2x 0 flag_4x 0 failures {} cpu_s 30]
set bad {point ref840 reference_mhz 840 failures {{no lock within 6.0 us}} cpu_s 20}
set garbled "point ref800 \{lock_us"
set path [file join [temporaryDirectory] sweep_points.txt]

test record-1.1 {a good file reads back} -body {
    write_points $path [list $head $good $bad {end 2}]
    lassign [sweep::read_points $path mode] read points
    list [dict get $read corner] [llength $points]
} -result {tt 2}

test record-1.2 {the table marks a failing point and counts it} -body {
    write_points $path [list $head $good $bad {end 2}]
    lassign [sweep::read_points $path mode] read points
    set text [sweep::markdown mode $read $points]
    list [regexp {\| 800 \| 2\.137 \| 3 \| 64 \| 128 \| 256 \| 0 \| 0 \| 0 \| 30 \| pass \|} $text] \
        [regexp {\| 840 \|[ |]*\| 20 \| fails: no lock within 6\.0 us \|} $text] \
        [regexp {2 points, 1 failing\. The run took 400 CPU seconds, of which the points took 50} $text]
} -result {1 1 1}

test record-2.1 {a missing file fails} -body {
    sweep::read_points [file join [temporaryDirectory] none.txt] mode
} -returnCodes error -match glob -result {sweep: no points file *}

test record-2.2 {a file cut short fails} -body {
    write_points $path [list $head $good]
    sweep::read_points $path mode
} -returnCodes error -match glob -result {sweep: * is cut short}

test record-2.3 {a garbled point fails} -body {
    write_points $path [list $head $garbled {end 1}]
    sweep::read_points $path mode
} -returnCodes error -match glob -result {sweep: garbled point *}

test record-2.4 {a passing point without its figures fails} -body {
    write_points $path [list $head {point ref800 reference_mhz 800 failures {} cpu_s 1} {end 1}]
    sweep::read_points $path mode
} -returnCodes error -match glob -result {sweep: point ref800 * passes without bands}

test record-2.5 {the file of another sweep fails} -body {
    write_points $path [list $head $good {end 1}]
    sweep::read_points $path band
} -returnCodes error -match glob -result {sweep: * does not begin with the head of sweep band}

test record-2.6 {a file with no point fails} -body {
    write_points $path [list $head {end 0}]
    sweep::read_points $path mode
} -returnCodes error -match glob -result {sweep: * holds no point}

file delete -force $path
cleanupTests
