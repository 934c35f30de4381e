#!/usr/bin/env tclsh
# Draws doc/plots/phase_noise.png from the phase_noise.txt of a noise bench run:
#   tclsh doc/noise_plot.tcl RUN_FOLDER CORNER

set root [file dirname [file dirname [file normalize [info script]]]]
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh doc/noise_plot.tcl RUN_FOLDER CORNER"
    exit 1
}
lassign $argv folder corner
set data [file join $folder phase_noise.txt]
set out [file join $root doc plots phase_noise.png]

if {![file exists $data] || [file size $data] == 0} {
    puts stderr "noise_plot: $data is missing; run the noise bench first"
    exit 1
}
set file [open $data]
set header [gets $file]
close $file
if {![regexp {^# offset_hz (.*) total,} $header -> names] || [llength $names] < 1} {
    puts stderr "noise_plot: $data has no header of sources"
    exit 1
}

# One curve a source and the total; columns follow the header.
set curves {}
set column 2
foreach name [concat $names total] {
    set width [expr {$name eq "total" ? 3 : 2}]
    lappend curves "'$data' using 1:$column with lines lw $width title '$name'"
    incr column
}
set script "
set terminal pngcairo size 640,420 font ',10'
set output '$out'
set title noenhanced 'Phase noise at 3.2 GHz by source at $corner, estimate'
set xlabel 'offset (Hz)'
set ylabel 'L(f) (dBc/Hz)'
set logscale x
set format x '10^{%L}'
set grid
set key outside right
set yrange \[-180:-80\]
plot [join $curves {, }]
"
if {[catch {exec gnuplot << $script} message]} {
    puts stderr "noise_plot: gnuplot failed: $message"
    exit 1
}
puts "noise_plot: wrote $out"
