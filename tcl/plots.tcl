#!/usr/bin/env tclsh
# datasheet plots from the pulse run at tt (make pulse first); needs gnuplot

source [file join [file dirname [info script]] channel_check.tcl]
channel::use pulse

set root [file normalize [file join [file dirname [info script]] ..]]
set run [file join $root build signoff lynwavebuffer.sim.pulse spec pulse tt]
foreach name {pulse_readback.txt pulse.txt} {
    if {![file exists [file join $run $name]]} {
        puts stderr "missing [file join $run $name]: run make pulse first"
        exit 1
    }
}
set work [file join $root build plots]
file mkdir $work

# input pulse at the cells, in ns from the last edge before the stop
set times [channel::times 0]
set edge [dict get $times last_edge]
set file [open [file join $work input.txt] w]
foreach corner [channel::pulse_shape $times] {
    lassign $corner t volts
    puts $file [format "%.3f %.5f" [expr {($t - $edge) * 1e9}] $volts]
}
close $file

# out through the sixteen read slots, in ns from the first slot
set waves [channel::read_waves [file join $run pulse.txt]]
set read [dict get $times read]
set file [open [file join $work out.txt] w]
foreach t [dict get $waves time] v [dict get $waves out] {
    if {$t >= $read} {
        puts $file [format "%.3f %.5f" [expr {($t - $read) * 1e9}] $v]
    }
}
close $file

set script [open [file join $work plots.gp] w]
puts $script [string map [list @work@ $work @doc@ [file join $root doc] @run@ $run] {
set terminal pngcairo size 640,400 font ",10"
set grid

set output "@doc@/pulse_readback.png"
set xlabel "time from the last clock edge before the stop (ns); reads at their nominal sampling instants"
set xrange [-20:4]
set ylabel "input (V)"
set y2label "read out (V)"
set ytics nomirror
set y2tics
set key top left
plot "@work@/input.txt" using 1:2 with lines title "input pulse", \
     "@run@/pulse_readback.txt" using 1:3 axes x1y2 with linespoints pt 7 title "16 cells read back, oldest first"

set output "@doc@/readout_slots.png"
set autoscale x
unset y2label
unset y2tics
set ytics mirror
set xlabel "time from the first read slot (ns)"
set ylabel "OUT into 2 pF (V)"
set key off
plot "@work@/out.txt" using 1:2 with lines
}]
close $script
exec gnuplot [file join $work plots.gp]
puts "wrote doc/pulse_readback.png and doc/readout_slots.png"
