# writes the synthetic pointer bench outputs into tests/cases or a given folder: tclsh tests/cases/pointer_cases.tcl ?folder?
#
# The timeline follows the bench: clock edges on whole ns, run high from 6.5 to 23.5 ns and
# from 30.5 to 34.5 ns, cell k of the first run rising at 8 + k ns and of the second at 32 + k ns.

set folder [file dirname [info script]]
if {$argc > 0} {
    set folder [lindex $argv 0]
}
file mkdir $folder

set vdd 1.2
set edge 50e-12
set end 41e-9

proc ns {value} {
    expr {$value * 1e-9}
}

# one signal: starting level and a list of {time level} edges
proc waveform {start edges} {
    list $start [lsort -real -index 0 $edges]
}

proc value_at {wave when} {
    global edge
    lassign $wave level edges
    foreach item $edges {
        lassign $item time next
        if {$when <= $time - $edge / 2} {
            break
        }
        if {$when >= $time + $edge / 2} {
            set level $next
            continue
        }
        return [expr {$level + ($next - $level) * ($when - $time + $edge / 2) / $edge}]
    }
    return $level
}

# strobes of one run: cells count from 0, first rising at first_rise
proc run_pulses {first_rise count} {
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [list [expr {$k % 16}] [ns [expr {$first_rise + $k}]] [ns [expr {$first_rise + $k + 2}]]]
    }
    return $result
}

proc good {{first_count 17}} {
    global vdd
    set pulses [concat [run_pulses 8 $first_count] [run_pulses 32 4]]
    set stop [expr {$first_count + 6.5}]
    dict set signals run [waveform 0 [list [list [ns 6.5] $vdd] [list [ns $stop] 0] [list [ns 30.5] $vdd] [list [ns 34.5] 0]]]
    for {set i 0} {$i < 16} {incr i} {
        set edges($i) {}
    }
    foreach pulse $pulses {
        lassign $pulse cell rise fall
        lappend edges($cell) [list $rise $vdd] [list $fall 0]
    }
    for {set i 0} {$i < 16} {incr i} {
        dict set signals strb$i [waveform 0 $edges($i)]
    }

    # position follows the newest rise and is cleared by rstb at 29.5 ns
    set changes {}
    foreach pulse $pulses {
        lassign $pulse cell rise
        lappend changes [list $rise $cell]
    }
    lappend changes [list [ns 29.5] 0]
    dict set signals position [lsort -real -index 0 $changes]
    return $signals
}

proc position_bits {signals} {
    global vdd
    set previous 0
    for {set bit 0} {$bit < 4} {incr bit} {
        set edges($bit) {}
    }
    foreach change [dict get $signals position] {
        lassign $change time value
        for {set bit 0} {$bit < 4} {incr bit} {
            set old [expr {($previous >> $bit) & 1}]
            set new [expr {($value >> $bit) & 1}]
            if {$old != $new} {
                lappend edges($bit) [list $time [expr {$new * $vdd}]]
            }
        }
        set previous $value
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        dict set signals pos$bit [waveform 0 $edges($bit)]
    }
    dict unset signals position
    return $signals
}

proc write_case {name signals} {
    global edge end folder
    set signals [position_bits $signals]
    set order {run}
    for {set i 0} {$i < 16} {incr i} {
        lappend order strb$i
    }
    lappend order pos0 pos1 pos2 pos3

    set times [list 0.0 $end]
    foreach key $order {
        foreach item [lindex [dict get $signals $key] 1] {
            set time [lindex $item 0]
            lappend times [expr {$time - $edge / 2}] [expr {$time + $edge / 2}]
        }
    }
    set times [lsort -real -unique $times]

    set handle [open [file join $folder pointer_$name.txt] w]
    set header [list time]
    foreach key $order {
        lappend header v($key)
    }
    puts $handle $header
    foreach time $times {
        set row [list [format %.6e $time]]
        foreach key $order {
            lappend row [format %.5g [value_at [dict get $signals $key] $time]]
        }
        puts $handle $row
    }
    close $handle
}

proc move_fall {signals cell old new} {
    lassign [dict get $signals strb$cell] start edges
    set moved {}
    foreach item $edges {
        lassign $item time level
        if {abs($time - $old) < 1e-12} {
            set time $new
        }
        lappend moved [list $time $level]
    }
    dict set signals strb$cell [waveform $start $moved]
    return $signals
}

# correct pattern
write_case good [good]

# strobes 4 and 5 wired to each other's cell
set signals [good]
set four [dict get $signals strb4]
dict set signals strb4 [dict get $signals strb5]
dict set signals strb5 $four
write_case swapped $signals

# strobe 9 never fires
set signals [good]
dict set signals strb9 [waveform 0 {}]
write_case missing $signals

# position reads 2 after the second stop, where cell 3 is newest
set signals [good]
dict set signals position [concat [dict get $signals position] [list [list [ns 37.5] 2]]]
dict set signals position [lsort -real -index 0 [dict get $signals position]]
write_case wrong_position $signals

# strobe 7 rises again after the first stop
set signals [good]
lassign [dict get $signals strb7] start edges
lappend edges [list [ns 28] $vdd] [list [ns 30] 0]
dict set signals strb7 [waveform $start $edges]
write_case after_stop $signals

# sampling instant of cell 5 in the first turn 20 ps early, then 20 ps late
write_case early [move_fall [good] 5 [ns 15] [ns 14.98]]
write_case late [move_fall [good] 5 [ns 15] [ns 15.02]]

# both stops on a slave: the first run stops one cell later
write_case one_phase [good 18]
