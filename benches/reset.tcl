#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] logic.tcl]

namespace eval reset {
    variable root $logic::root
}

# Icarus, zero delay. The figure is taken from the simulation's own line, so a run that stops early gives none.
proc reset::main {} {
    variable root
    set dir [logic::folder reset]
    set image [file join $dir reset_tb.vvp]
    set log [file join $dir reset.log]
    logic::run [file join $dir build.log] iverilog -g2012 -s reset_tb -o $image \
        [file join $root tests logic reset_tb.sv] {*}[logic::sources]
    logic::run $log vvp -n $image
    set file [open $log]
    set text [read $file]
    close $file
    if {![regexp -line {^unknown_outputs = (\d+)$} $text -> count]} {
        error "reset: no unknown_outputs in $log"
    }
    regexp -line {^unknown_bits = (\S+)} $text -> bits
    puts "note: unknown output bits $bits (clk_div8, reg_rdata, lock, band, mode, hold, pfd_en)"
    puts "unknown_outputs = $count"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {reset::main} message]} {
        puts stderr $message
        exit 1
    }
}
