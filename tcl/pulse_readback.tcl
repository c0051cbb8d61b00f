#!/usr/bin/env tclsh
# pulse bench: the 16 reads in sampling order, for the datasheet's plot

source [file join [file dirname [info script]] channel_check.tcl]
channel::use pulse

if {![info exists env(SIGNOFF_DIR)] || ![info exists env(SIGNOFF_VDD)]} {
    puts stderr "SIGNOFF_DIR and SIGNOFF_VDD must be set"
    exit 1
}
set waves [channel::read_waves [file join $env(SIGNOFF_DIR) pulse.txt]]
set times [channel::times 0]
set facts [channel::pointer $waves $times [expr {$env(SIGNOFF_VDD) / 2}]]
set reads [channel::reads $waves $times]
set newest [dict get $times last_edge]

set table [open [file join $env(SIGNOFF_DIR) pulse_readback.txt] w]
set age 0
foreach cell [channel::age_order [dict get $facts pos]] {
    # sampling instant of this cell, in ns before the stop's last edge
    set when [expr {($age - 13) * 1.0}]
    puts $table [format "%.1f %d %.5f" $when $cell [lindex $reads $cell]]
    incr age
}
close $table
puts "pulse_pos = [dict get $facts pos]"
puts "pulse_peak_v = [format %.4f [tcl::mathfunc::max {*}$reads]]"
puts "pulse_base_v = [format %.4f [tcl::mathfunc::min {*}$reads]]"
