# channel bench timeline, shared by the stimulus generator and the check

namespace eval channel {
    variable period 2e-9
    variable slot 50e-9
    variable slots 16
    variable pass_length 880e-9
    variable step 0.25
    variable low 0.70
    variable high 0.95

    # d_cosim's output delay: every control and clock edge reaches the bench this much after the
    # sequencer's event. pos comes back without it, and the sequencer reads pos 8.5 ns after run
    # falls, so the lag stays short.
    variable lag 1e-9

    # tolerances: tight over the last turn of writes and the stop of a pass, loose elsewhere.
    # the loose set damps the trapezoidal steps (xmu 0.3), because undamped steps of that size ring
    # into the held levels by up to 3 mv.
    variable tolerances {
        tight {reltol=2e-4 chgtol=1e-14 xmu=0.5}
        loose {reltol=1e-3 chgtol=1e-13 xmu=0.3}
    }

    # plans whose benches read the cells back and run in phases of tolerance
    variable phased {channel pulse}

    # passes whose reads get one clock period 40 ns into every slot
    variable clocked_reads {normal_high}

    # name mode level stop_count; the ramp pass runs from low to high over 16 ns
    variable plans {
        channel {
            {normal_low  normal low   21}
            {normal_high normal high  24}
            {test_low    test   low   48}
            {test_high   test   high  49}
            {ramp        normal ramp  27}
        }
        pulse {
            {pulse       normal pulse 29}
        }
        power {
            {power       normal low   60}
        }
    }
    variable passes [dict get $plans channel]
}

proc channel::use {plan} {
    variable plans
    variable passes
    if {![dict exists $plans $plan]} {
        error "no bench plan '$plan'"
    }
    set passes [dict get $plans $plan]
}

# sipm-like pulse: 1 ns rise from low to high, 4 ns fall time constant, onset 10 ns before the last edge
proc channel::pulse_shape {times} {
    variable low
    variable high
    set onset [expr {[dict get $times last_edge] - 10e-9}]
    set corners [list [list [dict get $times start] $low] [list $onset $low ramp] [list [expr {$onset + 1e-9}] $high ramp]]
    for {set k 1} {$k <= 12} {incr k} {
        set t [expr {$onset + 1e-9 + $k * 1e-9}]
        lappend corners [list $t [expr {$low + ($high - $low) * exp(-$k / 4.0)}] ramp]
    }
    return $corners
}

proc channel::level {name} {
    variable low
    variable high
    return [set $name]
}

# times of one pass, in seconds from the start of the run. program is the pass's start in the
# sequencer's time, start the same one lag later at the bench.
proc channel::times {index} {
    variable pass_length
    variable passes
    variable lag
    lassign [lindex $passes $index] name mode level count
    set program [expr {$index * $pass_length}]
    set start [expr {$program + $lag}]

    # the sequencer's timeline at the bench. the sequencer takes its settings
    # on the clock edge 2 ns into the pass, passes the clock from 4 ns (an edge every ns), holds rstb
    # low from 8 to 10 ns after four edges, and raises run a quarter period after the edge at 10 ns.
    # run falls count edges later, on either phase. the gate passes three more periods after the one
    # in which run falls, and the first read slot starts on the second clock edge after it has closed.
    # the 16 samples of the ramp fall 13 ns before to 2 ns after the last edge, plus 0.3 to 0.8 ns of
    # strobe delay, so the ramp is centred on 0.6 ns of delay.
    set run_rise [expr {$start + 10.5e-9}]
    set run_fall [expr {$run_rise + $count * 1e-9}]
    set last_edge [expr {$run_fall + 0.5e-9}]
    set read [expr {$start + (20 + 2 * ($count / 2)) * 1e-9}]
    dict create name $name mode $mode level $level count $count program $program start $start \
        reset_fall [expr {$start + 8e-9}] reset_rise [expr {$start + 10e-9}] \
        run_rise $run_rise run_fall $run_fall last_edge $last_edge \
        ramp_start [expr {$last_edge - 12.9e-9}] ramp_end [expr {$last_edge + 3.1e-9}] \
        input_step [expr {$last_edge + 4e-9}] read $read
}

# the sequencer's output events of one pass that may follow a quiet stretch, in its own time: its
# settings, the first clock edge, rstb and run, and the events of every read slot. the clock edges
# after the first keep the steps short by themselves.
proc channel::events {index} {
    variable clocked_reads
    variable slots
    variable slot
    variable lag
    set times [times $index]
    dict with times {}
    set first [expr {$program + 2e-9}]
    set events [list $first [expr {$first + 2e-9}] [expr {$first + 6e-9}] [expr {$first + 8e-9}] \
                    [expr {$run_rise - $lag}] [expr {$run_fall - $lag}]]
    set base [expr {$read - $lag}]
    for {set cell 0} {$cell <= $slots} {incr cell} {
        set begin [expr {$base + $cell * $slot}]
        lappend events $begin
        if {$cell == $slots} break
        lappend events [expr {$begin + 2e-9}] [expr {$begin + 6e-9}]
        if {$name in $clocked_reads} {
            lappend events [expr {$begin + 40e-9}] [expr {$begin + 41e-9}]
        }
    }
    lsort -real -unique $events
}

# tolerance changes {time name} over the plan, the first at time 0. a pass runs tight from 16 ns
# before run falls to 4 ns after it, so that the last turn of writes and the stop are tight, and loose
# elsewhere. the last strobe of a stop falls 3.3 ns after run at ss_cold. a cell whose last write ran
# at loose tolerances reads up to 3 mv off, because the steps across its switch's turn-off are too long.
proc channel::phases {} {
    set changes [list [list 0 loose]]
    for {set index 0} {$index < [count]} {incr index} {
        set run_fall [dict get [times $index] run_fall]
        lappend changes [list [expr {$run_fall - 16e-9}] tight] [list [expr {$run_fall + 4e-9}] loose]
    }
    return $changes
}

proc channel::count {} {
    variable passes
    return [llength $passes]
}

proc channel::stop_time {} {
    variable pass_length
    expr {[count] * $pass_length}
}

# read window of cell i: value at 45 ns, settling judged from 45 to 50 ns
proc channel::read_time {times cell} {
    variable slot
    expr {[dict get $times read] + $cell * $slot + 45e-9}
}
