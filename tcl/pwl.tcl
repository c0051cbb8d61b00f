# pwl cards, shared by the stimulus generator and the model bench

proc ns {seconds} {
    format %.4fn [expr {$seconds * 1e9}]
}

# pwl of a logic signal from a sorted list of {time level} changes, level 0 or 1
proc logic_pwl {changes initial edge} {
    set points [list 0 [expr {$initial ? "{vdd}" : 0}]]
    set state $initial
    foreach change $changes {
        lassign $change time level
        if {$level == $state} continue
        lappend points [ns [expr {$time - $edge / 2}]] [expr {$state ? "{vdd}" : 0}]
        lappend points [ns [expr {$time + $edge / 2}]] [expr {$level ? "{vdd}" : 0}]
        set state $level
    }
    return $points
}

# pwl of an analog level from {time volts ?ramp?} corners in time order: a step of one edge at each
# corner, or a straight line from the corner before where the corner is a ramp
proc level_pwl {corners edge} {
    set points {}
    set last {}
    foreach corner $corners {
        lassign $corner time volts kind
        if {$last ne "" && $kind ne "ramp"} {
            lappend points [ns [expr {$time - $edge / 2}]] [format %.4f $last]
            set time [expr {$time + $edge / 2}]
        }
        lappend points [expr {$points eq "" ? 0 : [ns $time]}] [format %.4f $volts]
        set last $volts
    }
    return $points
}

proc card {name plus minus points} {
    set lines [list "$name $plus $minus pwl("]
    foreach {time value} $points {
        lappend lines "+ $time $value"
    }
    lappend lines "+ )"
    join $lines \n
}
