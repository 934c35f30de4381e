package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches measure.tcl]
set cases [file join $here cases wrdata]

# Lists of numbers equal within 1e-6 of the expected value, with a floor of 1e-9 for an expected
# zero. The floor is in the unit of the test, so a test in seconds gives its results in ps first.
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

proc ps {seconds} {
    return [lmap t $seconds {expr {$t * 1e12}}]
}

proc seconds {picoseconds} {
    return [lmap t $picoseconds {expr {$t * 1e-12}}]
}

# Reference edges every 1250 ps, feedback offset by the given ps
proc grid {count period offset} {
    set edges {}
    for {set k 0} {$k < $count} {incr k} {
        lappend edges [expr {($k * $period + $offset) * 1e-12}]
    }
    return $edges
}

# Nine edges on a 312.5 ps grid with ps offsets at the given indices
proc jittered {offsets} {
    set edges [grid 9 312.5 0]
    foreach {index offset} $offsets {
        lset edges $index [expr {[lindex $edges $index] + $offset * 1e-12}]
    }
    return $edges
}

# Rises every 312.5 ps and one fall a cycle at the given duties
proc clock_edges {duties} {
    set rises {}
    set falls {}
    set k 0
    foreach duty $duties {
        lappend rises [expr {$k * 312.5e-12}]
        lappend falls [expr {($k + $duty) * 312.5e-12}]
        incr k
    }
    lappend rises [expr {$k * 312.5e-12}]
    return [list $rises $falls]
}

proc load {name} {
    global cases
    return [measure::read_wrdata [file join $cases $name]]
}

proc wave_edges {data plus minus direction} {
    return [measure::diff_crossings [dict get $data time] [dict get $data $plus] \
        [dict get $data $minus] $direction]
}

# READ_WRDATA

test read-1.1 {columns in header order, one value a row} -body {
    set data [load phase.txt]
    list [dict keys $data] [llength [dict get $data time]] [llength [dict get $data v(fbn)]]
} -result {{time v(refp) v(refn) v(fbp) v(fbn)} 401 401}

test read-1.2 {values of a row} -body {
    set data [load clock.txt]
    set row 5
    lmap name [dict keys $data] {lindex [dict get $data $name] $row}
} -match numbers -result {62.5e-12 2.15 2.25 0.4}

test read-1.3 {committed cases match their generator} -setup {
    set scratch [makeDirectory regenerated]
} -body {
    exec [info nameofexecutable] [file join $here cases make_wrdata.tcl] $scratch
    set differ {}
    foreach path [lsort [glob -directory $cases *.txt]] {
        set name [file tail $path]
        set old [open $path r]
        set new [open [file join $scratch $name] r]
        if {[read $old] ne [read $new]} {
            lappend differ $name
        }
        close $old
        close $new
    }
    set differ
} -cleanup {
    removeDirectory regenerated
} -result {}

test read-2.1 {missing file fails} -body {
    measure::read_wrdata [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*not found}

test read-2.2 {empty file fails} -body {
    load empty.txt
} -returnCodes error -match glob -result {*is empty}

test read-2.3 {header and no rows fails} -body {
    load header_only.txt
} -returnCodes error -match glob -result {*no data}

test read-2.4 {rows without a header fail} -body {
    load no_header.txt
} -returnCodes error -match glob -result {*header expected*}

test read-2.5 {row with a field missing fails} -body {
    load short_row.txt
} -returnCodes error -match glob -result {*:6: 3 fields, header has 4}

test read-2.6 {row with an extra field fails} -body {
    load long_row.txt
} -returnCodes error -match glob -result {*:6: 5 fields, header has 4}

test read-2.7 {garbled number fails} -body {
    load garbled.txt
} -returnCodes error -match glob -result {*:6: field "5.000000000Oe-11" is not a number}

test read-2.8 {row cut inside a number fails} -body {
    load truncated.txt
} -returnCodes error -match glob -result {*:9: field "1.2000000000e+" is not a number}

test read-2.9 {nan from a failed run fails} -body {
    load nan.txt
} -returnCodes error -match glob -result {*:6: field "-nan" is not a number}

test read-3.1 {missing column is named} -body {
    measure::column [load clock.txt] v(out)
} -returnCodes error -match glob -result {no column v(out) *}

# CROSSINGS

test crossings-1.1 {rise, fall and both on a triangle} -body {
    set times {0 1 2 3 4}
    set values {0 1 2 1 0}
    list [measure::crossings $times $values 1.5 rise] [measure::crossings $times $values 1.5 fall] \
        [measure::crossings $times $values 1.5 both]
} -result {1.5 2.5 {1.5 2.5}}

test crossings-1.2 {samples resting on the level give one crossing} -body {
    measure::crossings {0 1 2 3 4 5} {0 1 1 1 2 0} 1 both
} -match numbers -result {1 4.5}

test crossings-1.3 {interpolated between samples} -body {
    ps [measure::crossings {0 1e-12} {0 1.2} 0.3 rise]
} -match numbers -result 0.25

test crossings-1.4 {interpolated on a falling edge} -body {
    ps [measure::crossings {0 1e-12} {1.2 0} 0.3 fall]
} -match numbers -result 0.75

test crossings-2.1 {unknown direction fails} -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {direction must be*}

test crossings-2.2 {unequal lengths fail} -body {
    measure::crossings {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result {3 times against 2 values}

test crossings-3.1 {differential clock rises from a file} -body {
    ps [wave_edges [load clock.txt] v(outp) v(outn) rise]
} -match numbers -result {68.75 381.25 693.75 1006.25 1318.75 1631.25 1943.75}

test crossings-3.2 {differential clock falls from a file} -body {
    ps [wave_edges [load clock.txt] v(outp) v(outn) fall]
} -match numbers -result {231.25 531.25 831.25 1168.75 1468.75 1793.75}

test crossings-3.3 {single-ended clock at mid-supply matches} -body {
    set data [load clock.txt]
    ps [measure::crossings [dict get $data time] [dict get $data v(clk)] 0.6 fall]
} -match numbers -result {231.25 531.25 831.25 1168.75 1468.75 1793.75}

test crossings-3.4 {between keeps edges inside the window} -body {
    measure::between {1 2 3 4 5} 2 4
} -result {2 3 4}

# PHASE ERROR

test phase-1.1 {feedback 12 ps late} -body {
    set pairs [measure::phase_error [grid 4 1250 0] [grid 4 1250 12]]
    ps [measure::error_values $pairs]
} -match numbers -result {12 12 12 12}

test phase-1.2 {feedback 7 ps early} -body {
    ps [measure::error_values [measure::phase_error [grid 4 1250 100] [grid 4 1250 93]]]
} -match numbers -result {-7 -7 -7 -7}

test phase-1.3 {pairs carry the reference edge time} -body {
    set pairs [measure::phase_error [grid 3 1250 100] [grid 3 1250 112]]
    ps [lmap pair $pairs {lindex $pair 0}]
} -match numbers -result {100 1350 2600}

test phase-1.4 {swapped arguments flip the sign} -body {
    ps [measure::error_values [measure::phase_error [grid 4 1250 12] [grid 4 1250 0]]]
} -match numbers -result {-12 -12 -12 -12}

test phase-1.5 {feedback 0.6 period late pairs as 0.4 period early} -body {
    set pairs [measure::phase_error [grid 4 1250 0] [grid 3 1250 750]]
    ps [concat {*}$pairs]
} -match numbers -result {1250 -500 2500 -500 3750 -500}

test phase-1.6 {reference edge with no feedback edge near it is skipped} -body {
    set feedback [seconds {12 1262 3762}]
    ps [concat {*}[measure::phase_error [grid 4 1250 0] $feedback]]
} -match numbers -result {0 12 1250 12 3750 12}

test phase-1.7 {extra feedback edge does not move the pairing} -body {
    set feedback [seconds {-640 12 1262 2512 3762 5012}]
    ps [measure::error_values [measure::phase_error [grid 4 1250 0] $feedback]]
} -match numbers -result {12 12 12 12}

test phase-1.8 {integer edges divide as reals} -body {
    concat {*}[measure::phase_error {0 3 6} {1 4 7}]
} -match numbers -result {0 1 3 1 6 1}

test phase-2.1 {differential waveforms 25 ps late, rising} -body {
    set data [load phase.txt]
    set pairs [measure::phase_error [wave_edges $data v(refp) v(refn) rise] \
        [wave_edges $data v(fbp) v(fbn) rise]]
    ps [concat {*}$pairs]
} -match numbers -result {118.75 25 1368.75 25 2618.75 25 3868.75 25}

test phase-2.2 {differential waveforms 25 ps late, falling} -body {
    set data [load phase.txt]
    set pairs [measure::phase_error [wave_edges $data v(refp) v(refn) fall] \
        [wave_edges $data v(fbp) v(fbn) fall]]
    ps [measure::error_values $pairs]
} -match numbers -result {25 25 25 25}

test phase-3.1 {one reference edge fails} -body {
    measure::phase_error [grid 1 1250 0] [grid 4 1250 0]
} -returnCodes error -match glob -result {phase error needs two*}

test phase-3.2 {one feedback edge fails} -body {
    measure::phase_error [grid 4 1250 0] [grid 1 1250 0]
} -returnCodes error -match glob -result {phase error needs two*}

test phase-3.3 {no feedback edge near any reference edge fails} -body {
    measure::phase_error [grid 2 1250 0] [grid 2 1250 10000]
} -returnCodes error -match glob -result {no feedback edge*}

test phase-3.4 {edges out of order fail} -body {
    measure::phase_error [seconds {0 2500 1250}] [grid 3 1250 0]
} -returnCodes error -match glob -result {reference edges out of order*}

# DETERMINISTIC JITTER

test dj-1.1 {uniform grid} -body {
    ps [measure::dj_pp [grid 9 312.5 40]]
} -match numbers -result 0

test dj-1.2 {uniform grid off the nominal period} -body {
    ps [measure::dj_pp [grid 9 312.3 40]]
} -match numbers -result 0

test dj-1.3 {4 ps outlier at the centre} -body {
    ps [measure::dj_pp [jittered {4 4}]]
} -match numbers -result 4

# An outlier a at edge 1 or 7 of nine tilts the fit, and the peak-to-peak is 21/20 a.
test dj-1.4 {4 ps outlier early} -body {
    ps [measure::dj_pp [jittered {1 4}]]
} -match numbers -result 4.2

test dj-1.5 {4 ps outlier late} -body {
    ps [measure::dj_pp [jittered {7 4}]]
} -match numbers -result 4.2

test dj-1.6 {-4 ps outlier early} -body {
    ps [measure::dj_pp [jittered {1 -4}]]
} -match numbers -result 4.2

# +5 and -2 ps at edges 2 and 6 give 91/15 ps in either order.
test dj-1.7 {large outlier first} -body {
    ps [measure::dj_pp [jittered {2 5 6 -2}]]
} -match numbers -result 6.066666667

test dj-1.8 {large outlier last} -body {
    ps [measure::dj_pp [jittered {2 -2 6 5}]]
} -match numbers -result 6.066666667

test dj-1.9 {alternating 3 ps on a 1.6 GHz pattern} -body {
    ps [measure::dj_pp [jittered {0 1.5 1 -1.5 2 1.5 3 -1.5 4 1.5 5 -1.5 6 1.5 7 -1.5 8 1.5}]]
} -match numbers -result 3

test dj-2.1 {rising edges of the file clock} -body {
    ps [measure::dj_pp [wave_edges [load clock.txt] v(outp) v(outn) rise]]
} -match numbers -result 0

test dj-3.1 {two edges fail} -body {
    measure::dj_pp [grid 2 312.5 0]
} -returnCodes error -match glob -result {dj_pp needs three edges*}

test dj-3.2 {edges out of order fail} -body {
    measure::dj_pp [seconds {0 625 312.5 937.5}]
} -returnCodes error -match glob -result {*out of order*}

# DUTY CYCLE

test duty-1.1 {per-cycle fractions} -body {
    measure::duty {*}[clock_edges {0.44 0.57}]
} -match numbers -result {0.44 0.57}

test duty-1.2 {worst of 44 then 57} -body {
    measure::duty_worst {*}[clock_edges {0.44 0.57}]
} -match numbers -result 57

test duty-1.3 {worst of 57 then 44} -body {
    measure::duty_worst {*}[clock_edges {0.57 0.44}]
} -match numbers -result 57

test duty-1.4 {worst of 56 then 45} -body {
    measure::duty_worst {*}[clock_edges {0.56 0.45 0.5}]
} -match numbers -result 56

test duty-1.5 {worst of 45 then 56} -body {
    measure::duty_worst {*}[clock_edges {0.5 0.45 0.56}]
} -match numbers -result 56

test duty-1.6 {worst below 50 % is kept below} -body {
    measure::duty_worst {*}[clock_edges {0.48 0.43 0.54}]
} -match numbers -result 43

test duty-1.7 {swapped edges read the complement} -body {
    lassign [clock_edges {0.44 0.44 0.44}] rises falls
    list [measure::duty_worst $rises $falls] [measure::duty_worst $falls $rises]
} -match numbers -result {44 56}

test duty-1.8 {partial cycles at both ends are ignored} -body {
    lassign [clock_edges {0.47 0.47}] rises falls
    measure::duty $rises [concat [seconds -100] $falls [seconds 800]]
} -match numbers -result {0.47 0.47}

test duty-2.1 {differential file clock} -body {
    set data [load clock.txt]
    set duties [measure::duty [wave_edges $data v(outp) v(outn) rise] \
        [wave_edges $data v(outp) v(outn) fall]]
    lmap value $duties {expr {100 * $value}}
} -match numbers -result {52 48 44 52 48 52}

test duty-2.2 {worst cycle of the file clock} -body {
    set data [load clock.txt]
    measure::duty_worst [wave_edges $data v(outp) v(outn) rise] [wave_edges $data v(outp) v(outn) fall]
} -match numbers -result 44

test duty-3.1 {missing fall fails} -body {
    lassign [clock_edges {0.5 0.5 0.5}] rises falls
    measure::duty $rises [lreplace $falls 1 1]
} -returnCodes error -match glob -result {no falling edge between*}

test duty-3.2 {missing rise fails} -body {
    lassign [clock_edges {0.5 0.5 0.5}] rises falls
    measure::duty [lreplace $rises 1 1] $falls
} -returnCodes error -match glob -result {two falling edges between*}

test duty-3.3 {falls out of order fail} -body {
    lassign [clock_edges {0.5 0.5 0.5}] rises falls
    measure::duty $rises [lreverse $falls]
} -returnCodes error -match glob -result {falling edges out of order*}

test duty-3.4 {rises out of order fail} -body {
    lassign [clock_edges {0.5 0.5 0.5}] rises falls
    measure::duty_worst [lreverse $rises] $falls
} -returnCodes error -match glob -result {rising edges out of order*}

test duty-3.5 {one rise fails} -body {
    measure::duty [seconds 0] [seconds 150]
} -returnCodes error -match glob -result {duty needs two rising edges*}

test duty-1.9 {integer edges divide as reals} -body {
    measure::duty {0 10 20} {4 15}
} -match numbers -result {0.4 0.5}

# FREQUENCY

test frequency-1.1 {3.2 GHz from the file clock} -body {
    expr {[measure::frequency [wave_edges [load clock.txt] v(outp) v(outn) rise]] / 1e9}
} -match numbers -result 3.2

test frequency-1.2 {800 MHz reference} -body {
    expr {[measure::frequency [grid 5 1250 17]] / 1e6}
} -match numbers -result 800

test frequency-1.3 {integer edges divide as reals} -body {
    measure::frequency {0 2 4 6}
} -match numbers -result 0.5

test frequency-2.1 {one edge fails} -body {
    measure::frequency [seconds 10]
} -returnCodes error -match glob -result {frequency needs two edges*}

# SETTLING AND STATIC ERROR

set settling [seconds {30 25 -22 15 -5 3 -2 1}]

test settle-1.1 {trailing samples inside 20 ps} -body {
    measure::settle $settling 20e-12
} -result 5

test settle-1.2 {pairs from phase_error are accepted} -body {
    set pairs [lmap error $settling {list 0.0 $error}]
    measure::settle $pairs 20e-12
} -result 5

test settle-1.3 {a late excursion resets the count} -body {
    measure::settle [concat $settling [seconds 21]] 20e-12
} -result 0

test settle-1.4 {negative excursion counts by magnitude} -body {
    measure::settle [concat [seconds -25] [lrange $settling 3 end]] 20e-12
} -result 5

test settle-2.1 {no errors fails} -body {
    measure::settle {} 20e-12
} -returnCodes error -match glob -result {settle: no errors*}

test static-1.1 {mean of the last four, signed} -body {
    ps [measure::static_error $settling 4]
} -match numbers -result -0.75

test static-1.2 {mean of the last two} -body {
    ps [measure::static_error $settling 2]
} -match numbers -result -0.5

test static-2.1 {more samples than given fails} -body {
    measure::static_error $settling 9
} -returnCodes error -match glob -result {static_error: asked for 9 of 8*}

test static-2.2 {zero samples fails} -body {
    measure::static_error $settling 0
} -returnCodes error -match glob -result {static_error: asked for 0*}

# EDGE COUNT
# mon_clk is the 3.2, 1.6 or 0.8 GHz output divided by 32, and the gate lasts 256 cycles of the
# 100 MHz reference divided by 8 (2.56 us).

# Rising edges of a clock with the given period in ns, first edge at 3 ns, up to 3.2 us
proc mon_clk {period} {
    set edges {}
    for {set t 3.0} {$t < 3200} {set t [expr {$t + $period}]} {
        lappend edges [expr {$t * 1e-9}]
    }
    return $edges
}

test count-1.1 {4x mode counts 256} -body {
    measure::count [mon_clk 10] {0} {2.56e-6}
} -result 256

test count-1.2 {2x and 1x modes count 128 and 64} -body {
    list [measure::count [mon_clk 20] {0} {2.56e-6}] [measure::count [mon_clk 40] {0} {2.56e-6}]
} -result {128 64}

test count-1.3 {one count a window} -body {
    measure::count [mon_clk 10] {0 2.6e-6} {1.0e-6 2.9e-6}
} -result {100 30}

test count-1.4 {edge on the gate rise is not counted, on the fall it is} -body {
    list [measure::count {1 2 3 4 5} {1} {4}] [measure::count {1 2 3 4 5} {0.5} {3.5}]
} -result {3 3}

test count-1.5 {gate edges swapped count the low time} -body {
    list [measure::count [mon_clk 10] {0 2.7e-6} {2.56e-6 3.1e-6}] \
        [measure::count [mon_clk 10] {2.56e-6 3.1e-6} {0 2.7e-6}]
} -result {{256 40} 14}

test count-1.6 {dead clock counts 0} -body {
    measure::count {} {0} {2.56e-6}
} -result 0

test count-1.7 {fall before the first rise and a last open rise are ignored} -body {
    measure::count [mon_clk 10] {0.5e-6 3.0e-6} {0.2e-6 1.5e-6}
} -result 100

test count-1.8 {integer edges} -body {
    measure::count {0 10 20 30 40} {5} {35}
} -result 3

# A 50 MHz square wave and a gate high from 105 to 505 ns, sampled every 1 ns
test count-2.1 {count from sampled waveforms} -body {
    set times {}
    set clock {}
    set gate {}
    for {set i 0} {$i <= 700} {incr i} {
        lappend times [expr {$i * 1e-9}]
        lappend clock [expr {($i % 20) < 10 ? 0.0 : 1.2}]
        lappend gate [expr {$i > 105 && $i <= 505 ? 1.2 : 0.0}]
    }
    measure::count [measure::crossings $times $clock 0.6 rise] [measure::crossings $times $gate 0.6 rise] \
        [measure::crossings $times $gate 0.6 fall]
} -result 20

test count-3.1 {no gate window fails} -body {
    measure::count [mon_clk 10] {} {2.56e-6}
} -returnCodes error -match glob -result {count: no whole gate window*}

test count-3.2 {only a gate fall before the rise fails} -body {
    measure::count [mon_clk 10] {1e-6} {0.5e-6}
} -returnCodes error -match glob -result {count: no whole gate window*}

test count-3.3 {two gate rises with no fall between fail} -body {
    measure::count [mon_clk 10] {0 1e-6} {2e-6}
} -returnCodes error -match glob -result {two gate rises*}

test count-3.4 {clock edges out of order fail} -body {
    measure::count {1 3 2 4} {0} {5}
} -returnCodes error -match glob -result {clock edges out of order*}

test count-3.5 {garbled clock edge fails} -body {
    measure::count {1 2 3O 4} {0} {5}
} -returnCodes error -match glob -result {clock edges: "3O" is not a number}

test count-3.6 {garbled gate edge fails} -body {
    measure::count {1 2 3 4} {0} {nan}
} -returnCodes error -match glob -result {gate falling edges: "nan" is not a number}

# STEP RESPONSE FIT

# Errors e_s + (e_0 - e_s) a^n in seconds, from values in ps
proc settling {final start factor count} {
    set errors {}
    for {set n 0} {$n < $count} {incr n} {
        lappend errors [expr {($final + ($start - $final) * pow($factor, $n)) * 1e-12}]
    }
    return $errors
}

proc fitted {fit} {
    list [expr {[dict get $fit e_s] * 1e12}] [expr {[dict get $fit e_0] * 1e12}] [dict get $fit a]
}

test step-1.1 {late start settling to a late offset} -body {
    fitted [measure::step_fit [settling 3 40 0.7 10]]
} -match numbers -result {3 40 0.7}

test step-1.2 {early start settling to an early offset, overshooting} -body {
    fitted [measure::step_fit [settling -5 -60 -0.4 10]]
} -match numbers -result {-5 -60 -0.4}

test step-1.3 {early start settling to a late offset, slow loop} -body {
    fitted [measure::step_fit [settling 2 -30 0.94 10]]
} -match numbers -result {2 -30 0.94}

test step-1.4 {late start settling to an early offset} -body {
    fitted [measure::step_fit [settling -6 25 0.5 4]]
} -match numbers -result {-6 25 0.5}

test step-1.5 {settled after one cycle} -body {
    set fit [measure::step_fit [settling 4 12 0 6]]
    list [expr {[dict get $fit e_s] * 1e12}] [expr {[dict get $fit e_0] * 1e12}] \
        [expr {abs([dict get $fit a]) < 1e-6}]
} -match numbers -result {4 12 1}

test step-1.6 {pairs from phase_error are accepted} -body {
    fitted [measure::step_fit [lmap error [settling 3 40 0.7 10] {list 1e-9 $error}]]
} -match numbers -result {3 40 0.7}

test step-1.7 {residual of an exact settling is zero} -body {
    expr {[dict get [measure::step_fit [settling 3 40 0.7 10]] rms] * 1e12}
} -match numbers -result 0

# 0.2 ps alternating on top moves a by less than 0.005 and e_s by less than 0.1 ps
test step-1.8 {settling with ripple} -body {
    set errors [lmap error [settling 3 40 0.8 20] sign [lrepeat 10 1 -1] {
        expr {$error + $sign * 0.2e-12}
    }]
    lassign [fitted [measure::step_fit $errors]] final start factor
    list [expr {abs($final - 3) < 0.1}] [expr {abs($start - 40) < 0.5}] [expr {abs($factor - 0.8) < 0.005}]
} -result {1 1 1}

test step-2.1 {three errors fail} -body {
    measure::step_fit [settling 3 40 0.7 3]
} -returnCodes error -match glob -result {step_fit needs four errors, got 3}

test step-2.2 {no errors fail} -body {
    measure::step_fit {}
} -returnCodes error -match glob -result {step_fit needs four errors, got 0}

test step-2.3 {growing errors fail} -body {
    measure::step_fit [settling 0 2 1.5 8]
} -returnCodes error -match glob -result {step_fit: the errors do not contract*}

test step-2.4 {ramp fails} -body {
    measure::step_fit [seconds {10 12 14 16 18 20}]
} -returnCodes error -match glob -result {step_fit: the errors do not contract*}

test step-2.5 {sustained alternation fails} -body {
    measure::step_fit [seconds {5 -5 5 -5 5 -5 5 -5}]
} -returnCodes error -match glob -result {step_fit: the errors do not contract*}

test step-2.6 {constant errors fail} -body {
    measure::step_fit [seconds {7 7 7 7 7}]
} -returnCodes error -match glob -result {step_fit: the errors do not move*}

test step-2.7 {scattered errors fail} -body {
    measure::step_fit [seconds {1 5 2 6 3 1 4}]
} -returnCodes error -match glob -result {step_fit: the errors do not follow*}

test step-2.8 {garbled error fails} -body {
    measure::step_fit {40e-12 20e-12 1O.5e-12 8e-12 6e-12}
} -returnCodes error -match glob -result {step_fit: "1O.5e-12" is not a number}

# CLOSED-LOOP BANDWIDTH
# A loop that corrects a of the error each cycle answers a charge on its filter with t_n = a (1 - a)^(n - 1),
# the impulse response of a z^-1 / (1 - (1 - a) z^-1), which falls to 1/sqrt(2) where
# cos w = (1 + b^2 - 2 a^2) / (2 b), b = 1 - a.

proc one_pole {a} {
    set b [expr {1 - $a}]
    return [expr {acos((1 + $b * $b - 2 * $a * $a) / (2 * $b)) / (2 * acos(-1))}]
}

# Answer in seconds: lead values, then peak (1 - a)^n for count cycles, in ps
proc answer {peak a count {lead {}}} {
    set values [lmap value $lead {expr {$value * 1e-12}}]
    for {set n 0} {$n < $count} {incr n} {
        lappend values [expr {$peak * pow(1 - $a, $n) * 1e-12}]
    }
    return $values
}

# A loop with two cycles of latency, L = a z^-2 / (1 - z^-1): its impulse response by recursion, and |T| at
# a frequency from T = a z^-2 / (1 - z^-1 + a z^-2).
proc latent {a count} {
    set values [list 0.0 0.0 $a]
    for {set n 3} {$n < $count} {incr n} {
        lappend values [expr {[lindex $values end] - $a * [lindex $values end-1]}]
    }
    return [lmap value $values {expr {$value * 1e-10}}]
}

proc latent_magnitude {a w} {
    set re [expr {1 - cos($w) + $a * cos(2 * $w)}]
    set im [expr {sin($w) - $a * sin(2 * $w)}]
    return [expr {$a / hypot($re, $im)}]
}

proc bandwidth_of {answer frequency} {
    return [lindex [measure::tracking_bandwidth $answer $frequency] 0]
}

test tracking-1.1 {one-pole loop at 13.9 % a cycle, 800 MHz} -body {
    expr {[bandwidth_of [answer 110 0.139 24] 800e6] / 800e6}
} -match numbers -result [one_pole 0.139]

test tracking-1.2 {twice the correction is not the same bandwidth} -body {
    expr {[bandwidth_of [answer 110 0.278 24] 800e6] / 800e6}
} -match numbers -result [one_pole 0.278]

test tracking-1.3 {the frequency scales with the reference} -body {
    expr {[bandwidth_of [answer 110 0.11 24] 760e6] / 760e6}
} -match numbers -result [one_pole 0.11]

test tracking-1.4 {an early answer gives the same bandwidth} -body {
    expr {[bandwidth_of [answer -90 0.139 24] 800e6] / 800e6}
} -match numbers -result [one_pole 0.139]

test tracking-1.5 {the sum is the charge over the pump current, in the answer's unit} -body {
    expr {[lindex [measure::tracking_bandwidth [answer 110 0.139 24] 800e6] 1] * 1e12}
} -match numbers -result [expr {110 / 0.139}]

test tracking-1.9 {the tail carried on is its geometric sum} -body {
    expr {[lindex [measure::tracking_bandwidth [answer 110 0.2 10] 800e6] 2] * 1e12}
} -match numbers -result [expr {110 * pow(0.8, 10) / 0.2}]

test tracking-1.6 {a delay before the answer does not move the bandwidth} -body {
    expr {[bandwidth_of [answer 110 0.139 24 {0 0}] 800e6] / 800e6}
} -match numbers -result [one_pole 0.139]

test tracking-1.7 {the tail carried on equals a long answer} -body {
    set short [bandwidth_of [answer 110 0.12 20 {40}] 800e6]
    set long [bandwidth_of [answer 110 0.12 400 {40}] 800e6]
    expr {abs($short - $long) < 1e-6 * $long}
} -result 1

test tracking-1.8 {two cycles of latency, against the loop's own transfer} -body {
    set f [bandwidth_of [latent 0.12 400] 800e6]
    latent_magnitude 0.12 [expr {2 * acos(-1) * $f / 800e6}]
} -match numbers -result [expr {sqrt(0.5)}]

test tracking-2.1 {seven errors fail} -body {
    measure::tracking_bandwidth [answer 110 0.139 7] 800e6
} -returnCodes error -match glob -result {tracking_bandwidth needs eight errors after the charge, got 7}

test tracking-2.2 {no errors fail} -body {
    measure::tracking_bandwidth {} 800e6
} -returnCodes error -match glob -result {tracking_bandwidth needs eight errors after the charge, got 0}

test tracking-2.3 {a growing error fails} -body {
    measure::tracking_bandwidth [lreverse [answer 110 0.139 24]] 800e6
} -returnCodes error -match glob -result {tracking_bandwidth: the error does not settle*}

test tracking-2.4 {constant errors fail} -body {
    measure::tracking_bandwidth [lrepeat 12 0.0] 800e6
} -returnCodes error -match glob -result {tracking_bandwidth: the errors do not move}

test tracking-2.5 {an answer that sums to nothing fails} -body {
    measure::tracking_bandwidth [concat [answer 120 0.5 4] [answer -80 0.1 20]] 800e6
} -returnCodes error -match glob -result {tracking_bandwidth: the answer sums to*}

test tracking-2.6 {garbled error fails} -body {
    measure::tracking_bandwidth {110e-12 95e-12 8l.2e-12 70e-12 60e-12 52e-12 45e-12 39e-12} 800e6
} -returnCodes error -match glob -result {tracking_bandwidth: "8l.2e-12" is not a number}

test tracking-2.7 {a missing reference fails} -body {
    measure::tracking_bandwidth [answer 110 0.139 24] {}
} -returnCodes error -match glob -result {*is not a number}

# DETRENDED JITTER
# The stencil {1 -3 3 -1} of a third difference is orthogonal to 1, k and k^2, so the linear trend
# leaves it whole, and {-r 1+2r -(2+r) 1} is orthogonal to 1, k and r^k in the same way.

# Twelve edges on a 312.5 ps grid, ps offsets from index first on, plus c k^2 and d r^k in ps
proc drifting {first offsets {curvature 0} {amplitude 0} {factor 0.9}} {
    set edges {}
    for {set k 0} {$k < 12} {incr k} {
        set offset 0.0
        if {$k >= $first && $k < $first + [llength $offsets]} {
            set offset [lindex $offsets [expr {$k - $first}]]
        }
        set t [expr {312.5 * $k + $offset + $curvature * $k * $k + $amplitude * pow($factor, $k)}]
        lappend edges [expr {$t * 1e-12}]
    }
    return $edges
}

test djd-1.1 {third difference, no drift} -body {
    ps [measure::dj_detrended [drifting 3 {0.5 -1.5 1.5 -0.5}]]
} -match numbers -result 3

test djd-1.2 {third difference with the period drifting} -body {
    ps [measure::dj_detrended [drifting 3 {0.5 -1.5 1.5 -0.5} 0.2]]
} -match numbers -result 3

# 0.2 k^2 leaves 0.2 (x^2 - 143/12) for x = k - 5.5, which adds 4.1 ps here
test djd-1.3 {dj_pp counts the drift} -body {
    ps [measure::dj_pp [drifting 3 {0.5 -1.5 1.5 -0.5} 0.2]]
} -match numbers -result 7.1

test djd-1.4 {pattern late, with the sign swapped} -body {
    ps [measure::dj_detrended [drifting 7 {-0.5 1.5 -1.5 0.5} -0.3]]
} -match numbers -result 3

test djd-1.5 {pure period drift leaves nothing} -body {
    ps [measure::dj_detrended [drifting 0 {} 0.4]]
} -match numbers -result 0

test djd-1.6 {exponential drift of factor 0.9} -body {
    ps [measure::dj_detrended [drifting 4 {-0.9 2.8 -2.9 1} 0 20 0.9] 0.9]
} -match numbers -result 5.7

test djd-1.7 {exponential drift with the pattern negated} -body {
    ps [measure::dj_detrended [drifting 4 {0.9 -2.8 2.9 -1} 0 -20 0.9] 0.9]
} -match numbers -result 5.7

test djd-1.8 {exponential drift of factor 0.6, pattern early} -body {
    ps [measure::dj_detrended [drifting 1 {-0.6 2.2 -2.6 1} 0 35 0.6] 0.6]
} -match numbers -result 4.8

test djd-1.9 {pure exponential drift leaves nothing} -body {
    ps [measure::dj_detrended [drifting 0 {} 0 25 0.8] 0.8]
} -match numbers -result 0

test djd-1.10 {a linear trend leaves part of a strong exponential drift} -body {
    set edges [drifting 0 {} 0 60 0.7]
    expr {[measure::dj_detrended $edges] > 1e-12}
} -result 1

test djd-2.1 {four edges fail} -body {
    measure::dj_detrended [lrange [drifting 0 {}] 0 3]
} -returnCodes error -match glob -result {dj_detrended needs five edges, got 4}

test djd-2.2 {edges out of order fail} -body {
    measure::dj_detrended [seconds {0 312.5 937.5 625 1250}]
} -returnCodes error -match glob -result {jitter edges out of order*}

test djd-2.3 {garbled edge fails} -body {
    measure::dj_detrended {0 312.5e-12 625e-l2 937.5e-12 1250e-12}
} -returnCodes error -match glob -result {jitter edges: "625e-l2" is not a number}

test djd-2.4 {unknown trend fails} -body {
    measure::dj_detrended [drifting 0 {}] quadratic
} -returnCodes error -match glob -result {dj_detrended: trend must be*}

test djd-2.5 {factor outside 0 to 1 fails} -body {
    lmap factor {1 0 -0.5 1.2} {
        catch {measure::dj_detrended [drifting 0 {}] $factor}
    }
} -result {1 1 1 1}

# FLIGHTS ALONG THE LINE
# Taps t0, t2, t4, t6 and t8 of a line 1.3 periods long, 406.25 ps a quarter, on a 1250 ps reference
proc line_taps {count last_count} {
    set taps {}
    foreach quarter {0 1 2 3} {
        lappend taps [grid $count 1250 [expr {$quarter * 406.25}]]
    }
    lappend taps [grid $last_count 1250 1625]
    return $taps
}

test flights-1.1 {a line longer than a period pairs each t0 edge with its own t8 edge} -body {
    ps [concat {*}[measure::flights [line_taps 6 6] 0]]
} -match numbers -result {0 1625 1250 2875 2500 4125 3750 5375 5000 6625 6250 7875}

test flights-1.2 {the flights end at the first that t8 no longer completes} -body {
    llength [measure::flights [line_taps 6 5] 0]
} -result 5

test flights-1.3 {edges before the start time are left out} -body {
    ps [lindex [measure::flights [line_taps 6 6] 2e-9] 0]
} -match numbers -result {2500 4125}

test flights-1.4 {edges out of order fail} -body {
    measure::flights [list {0 2e-9 1e-9} {0.5e-9 1.5e-9 2.5e-9}] 0
} -returnCodes error -match glob -result {edge edges out of order*}

# Rising t0 at 0.5, 4.5 and 8.5, rising t8 one unit later, under the hierarchy prefix xdut.
proc tap_run {} {
    return [dict create time {0 1 2 3 4 5 6 7 8 9 10 11 12} \
        v(xdut.t0p) {-1 1 1 -1 -1 1 1 -1 -1 1 1 -1 -1} v(xdut.t0n) {0 0 0 0 0 0 0 0 0 0 0 0 0} \
        v(xdut.t8p) {-1 -1 1 1 -1 -1 1 1 -1 -1 1 1 -1} v(xdut.t8n) {0 0 0 0 0 0 0 0 0 0 0 0 0}]
}

test tap-errors-1.1 {rising t8 against rising t0 after a time, under a prefix} -body {
    concat {*}[measure::tap_errors [tap_run] 1.0 xdut.]
} -match numbers -result {4.5 1 8.5 1}

test tap-errors-1.2 {no reference edge after the time fails} -body {
    measure::tap_errors [tap_run] 9.0 xdut.
} -returnCodes error -match glob -result {no phase error after*}

test tap-errors-1.3 {a missing tap column fails} -body {
    measure::tap_errors [tap_run] 1.0
} -returnCodes error -match glob -result {no column v(t0p)*}

cleanupTests
