# writes the synthetic readout bench output into tests/cases or a given folder: tclsh tests/cases/readout_cases.tcl ?folder?
#
# The timeline follows the bench: sixteen 50 ns slots from 10 ns, the select of the addressed cell low
# from 10 ns into its slot until 2 ns into the next, and out moving from the 1.75 V precharge level to
# the read value by 20 ns into the slot and back 2 ns into the next.

set folder [file dirname [info script]]
if {$argc > 0} {
    set folder [lindex $argv 0]
}

set cells 16
set vddhv 3.3
set precharge 1.75

# stored and read levels, even and odd cells
set stored {0.70 0.95}
set read {1.900 2.135}

proc slot_start {k} {
    expr {10 + 50 * $k}
}

proc selected {cell time} {
    set start [slot_start $cell]
    expr {$time >= $start + 10 && $time <= $start + 51}
}

proc out_level {time} {
    global cells precharge read
    for {set k 0} {$k < $cells} {incr k} {
        set start [slot_start $k]
        if {$time >= $start + 20 && $time <= $start + 51} {
            return [lindex $read [expr {$k % 2}]]
        }
    }
    return $precharge
}

# sample times in ns
# Keep samples off the slot boundaries. The settling window of the check ends on a boundary, and
# whether a sample placed exactly there falls inside depends on rounding.
set times {0 5}
for {set k 0} {$k < $cells} {incr k} {
    foreach offset {1 2 4 5 6 7 8 10 12 15 20 25 30 40 44 45 46 47 48 49 49.9} {
        lappend times [expr {[slot_start $k] + $offset}]
    }
}
foreach offset {1 2 5 10} {
    lappend times [expr {[slot_start $cells] + $offset}]
}

# header
set header {time v(vddhv) v(out)}
for {set i 0} {$i < $cells} {incr i} {
    lappend header v(rselb$i)
}
for {set i 0} {$i < $cells} {incr i} {
    lappend header v(xarr.x$i.store)
}

file mkdir [file join $folder readout_good]
set handle [open [file join $folder readout_good readout.txt] w]
puts $handle $header
foreach time $times {
    set row [list [expr {$time * 1e-9}] $vddhv [out_level $time]]
    for {set i 0} {$i < $cells} {incr i} {
        lappend row [expr {[selected $i $time] ? 0.0 : $vddhv}]
    }
    for {set i 0} {$i < $cells} {incr i} {
        lappend row [lindex $stored [expr {$i % 2}]]
    }
    set line {}
    foreach value $row {
        lappend line [format %.9e $value]
    }
    puts $handle [join $line]
}
close $handle
