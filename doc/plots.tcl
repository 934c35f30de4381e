#!/usr/bin/env tclsh
# Generates doc/plots/lock_tt.png and tuning_tt.png from the tt runs of make loop and make line, and
# layout.png from the GDS of make layout.

set root [file dirname [file dirname [file normalize [info script]]]]
set runs [file join $root build signoff]
set loop [file join $runs titdll.sim.loop spec loop tt settle_errors.dat]
set line [file join $runs titdll.sim.line spec line tt delays.txt]

# the tt runs of a whole sign-off instead: tclsh doc/plots.tcl build/signoff/titdll/spec
if {[llength $argv] == 1} {
    set loop [file join [lindex $argv 0] loop tt settle_errors.dat]
    set line [file join [lindex $argv 0] line tt delays.txt]
}
set out [file join $root doc plots]
set gds [file join $root build layout line_combiner.gds]

proc need {path} {
    if {![file exists $path] || [file size $path] == 0} {
        puts stderr "plots: $path is missing; run the tt bench first"
        exit 1
    }
}

proc gnuplot {script} {
    if {[catch {exec gnuplot << $script} message]} {
        puts stderr "plots: gnuplot failed: $message"
        exit 1
    }
}

need $loop
need $line
need $gds
file mkdir $out

# LOCK TRANSIENT
gnuplot "
set terminal pngcairo size 640,400 font ',10'
set output '[file join $out lock_tt.png]'
set title noenhanced 'Settling run at tt, 800 MHz: fitted line, transistor detector and pump'
set xlabel 'time (ns)'
set ylabel 'phase error t8 - t0 (ps)'
set grid
set yrange \[-40:160\]
plot '$loop' using (\$1*1e9):(\$2*1e12) with linespoints pt 7 ps 0.4 title 'error at each reference edge', \\
     20 with lines dt 2 lc rgb 'gray' title '+-20 ps', -20 with lines dt 2 lc rgb 'gray' notitle
"

# TUNING CURVES
gnuplot "
set terminal pngcairo size 640,400 font ',10'
set output '[file join $out tuning_tt.png]'
set title 'Line delay against vctrl for each band at tt (extraction, line view)'
set xlabel 'vctrl (V)'
set ylabel 'line delay t8 - t0 (ns)'
set grid
set key outside right
plot for \[code=0:7\] '$line' using 1:(column(code+2)) with lines lw 2 title sprintf('band %d', code), \\
     1.25 with lines dt 2 lc rgb 'black' title '800 MHz'
"

# LAYOUT
set lyp [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]
if {[catch {exec env GDS=$gds LYP=$lyp PNG=[file join $out layout.png] \
            klayout -zz -r [file join $root doc layout_png.py]} message]} {
    puts stderr "plots: klayout failed: $message"
    exit 1
}
puts "plots: wrote lock_tt.png, tuning_tt.png and layout.png in $out"
