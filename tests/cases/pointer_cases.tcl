# writes the synthetic pointer bench outputs into tests/cases or a given folder: tclsh tests/cases/pointer_cases.tcl ?folder?
#
# The timeline follows the bench in ticks of half a clock period (1 ns at 500 MHz). clkp rises at
# odd ticks and falls at even ones, run is high from 6.5 to 23.5 ticks and from 28.5 to 30.5 ticks,
# and cell k of the first run rises one strobe delay (0.7 ns) after tick 8 + k, of the second after
# tick 30 + k.

set folder [file dirname [info script]]
if {$argc > 0} {
    set folder [lindex $argv 0]
}
file mkdir $folder

set vdd 1.2
set edge 50e-12
set delay 0.7e-9
set tick 1e-9

proc ticks {value} {
    global tick
    expr {$value * $tick}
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

proc clock {count} {
    global vdd
    set edges {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend edges [list [ticks $k] [expr {$k % 2 ? $vdd : 0}]]
    }
    waveform 0 $edges
}

# strobes of one run: cells count from 0, the first launched at tick first_edge
proc run_pulses {first_edge count} {
    global delay
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set rise [expr {[ticks [expr {$first_edge + $k}]] + $delay}]
        lappend result [list [expr {$k % 16}] $rise [expr {$rise + [ticks 2]}]]
    }
    return $result
}

proc good {{first_count 17} {second_count 2}} {
    global vdd
    set pulses [concat [run_pulses 8 $first_count] [run_pulses 30 $second_count]]
    set stop [expr {$first_count + 6.5}]
    set second_stop [expr {$second_count + 28.5}]
    dict set signals clkp [clock 40]
    dict set signals run [waveform 0 [list [list [ticks 6.5] $vdd] [list [ticks $stop] 0] [list [ticks 28.5] $vdd] [list [ticks $second_stop] 0]]]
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

    # position follows the newest rise and is cleared by rstb at 28 ticks
    set changes {}
    foreach pulse $pulses {
        lassign $pulse cell rise
        lappend changes [list $rise $cell]
    }
    lappend changes [list [ticks 28] 0]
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
    global edge folder
    set signals [position_bits $signals]
    set order {clkp run}
    for {set i 0} {$i < 16} {incr i} {
        lappend order strb$i
    }
    lappend order pos0 pos1 pos2 pos3

    # times rounded to the printed digits, so that sums that differ in the last bit merge
    set times [list [format %.6e 0] [format %.6e [ticks 38]]]
    foreach key $order {
        foreach item [lindex [dict get $signals $key] 1] {
            set time [lindex $item 0]
            lappend times [format %.6e [expr {$time - $edge / 2}]] [format %.6e [expr {$time + $edge / 2}]]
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
        if {$time > [ticks 38]} {
            break
        }
        set row [list $time]
        foreach key $order {
            lappend row [format %.5g [value_at [dict get $signals $key] $time]]
        }
        puts $handle $row
    }
    close $handle
}

proc move_edge {signals cell old new} {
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

# first run stopped so that its last strobe, launched at tick 24, rises a given time after run falls.
# Outside the allowance the stop lands on cell 15, where position stays, so the second run takes
# three strobes to keep a stop on each phase.
proc stop_case {latency {outside 0}} {
    global vdd delay
    set second_count [expr {$outside ? 3 : 2}]
    set signals [good 17 $second_count]
    set stop [expr {[ticks 24] + $delay - $latency}]
    dict set signals run [waveform 0 [list [list [ticks 6.5] $vdd] [list $stop 0] [list [ticks 28.5] $vdd] [list [ticks [expr {28.5 + $second_count}]] 0]]]
    if {$outside} {
        set changes {}
        foreach change [dict get $signals position] {
            lassign $change time value
            if {abs($time - [ticks 24] - $delay) < 1e-12} {
                set value 15
            }
            lappend changes [list $time $value]
        }
        dict set signals position $changes
    }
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

# position reads 3 after the second stop, where cell 1 is newest
set signals [good]
set late [expr {[ticks 33] + $delay + 0.2e-9}]
dict set signals position [lsort -real -index 0 [concat [dict get $signals position] [list [list $late 3]]]]
write_case wrong_position $signals

# strobe 7 rises again after the first stop
set signals [good]
lassign [dict get $signals strb7] start edges
lappend edges [list [expr {[ticks 26] + $delay}] $vdd] [list [expr {[ticks 28] + $delay}] 0]
dict set signals strb7 [waveform $start $edges]
write_case after_stop $signals

# sampling instant of cell 5 in the first turn 20 ps early, then 20 ps late
set fall [expr {[ticks 15] + $delay}]
write_case early [move_edge [good] 5 $fall [expr {$fall - 20e-12}]]
write_case late [move_edge [good] 5 $fall [expr {$fall + 20e-12}]]

# one strobe rising 50 ps late, early in the first turn and then late in it
set rise [expr {[ticks 10] + $delay}]
write_case slow_first [move_edge [good] 2 $rise [expr {$rise + 50e-12}]]
set rise [expr {[ticks 22] + $delay}]
write_case slow_last [move_edge [good] 14 $rise [expr {$rise + 50e-12}]]

# both stops on a master: the second run stops one cell later
write_case one_phase [good 17 3]

# last strobe of the first stop 10 ps inside and outside half a period plus the strobe delay
write_case stop_inside [stop_case [expr {[ticks 1] + $delay - 10e-12}]]
write_case stop_outside [stop_case [expr {[ticks 1] + $delay + 10e-12}] 1]

# clock that stops low for four ticks
set signals [good]
lassign [dict get $signals clkp] start edges
set kept {}
foreach item $edges {
    set time [lindex $item 0]
    if {$time < [ticks 12.5] || $time > [ticks 16.5]} {
        lappend kept $item
    }
}
dict set signals clkp [waveform $start $kept]
write_case clock_held $signals

# good data with the clock at twice the rate, so every strobe is two periods wide
set signals [good]
set tick 0.5e-9
dict set signals clkp [clock 80]
set tick 1e-9
write_case clock_fast $signals

# 1 ns clock, where the strobe delay is longer than half a period
set tick 0.5e-9
write_case fast_good [good]
write_case fast_stop_inside [stop_case [expr {[ticks 1] + $delay - 10e-12}]]
write_case fast_stop_outside [stop_case [expr {[ticks 1] + $delay + 10e-12}] 1]
