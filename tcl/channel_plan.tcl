# channel bench timeline, shared by the stimulus generator and the check

namespace eval channel {
    variable period 2e-9
    variable plan channel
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
    # the loose set damps the trapezoidal steps (xmu 0.4), because undamped steps of that size ring
    # into the held levels by up to 3 mv. under d_cosim the damping of xmu 0.3 stopped the bench on
    # time steps of 1e-20 s at ss_cold and sf_cold, and 0.4 runs every corner.
    variable tolerances {
        tight {reltol=2e-4 chgtol=1e-14 xmu=0.5}
        loose {reltol=1e-3 chgtol=1e-13 xmu=0.4}
    }

    # plans whose benches read the cells back and run in phases of tolerance
    variable phased {channel pulse channel_2g model}

    # clock period where it is not 2 ns
    variable periods {channel_2g 1e-9}

    # plans driven by pwl sources written from the plan, without the sequencer. the sequencer is
    # constrained to a 2 ns clock, so a faster clock needs the tester's timeline in spice.
    variable pwl_plans {channel_2g model model_capture}

    # the model bench's reference input: levels from a sample age on, oldest sample first, repeated over
    # the last two turns of the stop, so that a cell's neighbour still holds the level the cell samples
    # when it connects to the bus a ns before the cell samples. after the stop the input parks in the
    # middle of the span.
    variable stretches {{0.70 0} {0.825 5} {0.95 11}}
    variable park 0.825

    # passes whose reads get one clock period 40 ns into every slot
    variable clocked_reads {normal_high}

    # name mode level stop_count; the ramp pass runs from low to high over 16 ns
    # model_capture is the timeline of the model bench's captures, whose levels the bench sets itself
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
        channel_2g {
            {normal_low  normal low   17}
            {normal_high normal high  18}
            {ramp        normal ramp  19}
        }
        model {
            {stretches   normal stretches 34}
        }
        model_capture {
            {capture     normal dc        21}
        }
    }
    variable passes [dict get $plans channel]
}

proc channel::use {name} {
    variable plans
    variable passes
    variable plan
    variable period
    variable periods
    if {![dict exists $plans $name]} {
        error "no bench plan '$name'"
    }
    set plan $name
    set passes [dict get $plans $name]
    set period [expr {[dict exists $periods $name] ? [dict get $periods $name] : 2e-9}]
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

# the reference input of the model bench: {time volts} steps over the last two turns, each half a
# sampling interval ahead of the first sample age of its stretch
proc channel::stretch_steps {times} {
    variable stretches
    variable period
    variable slots
    set half [expr {$period / 2}]
    set centre [dict get $times centre]
    set steps {}
    foreach turn {1 0} {
        foreach stretch $stretches {
            lassign $stretch volts age
            lappend steps [list [expr {$centre + ($age - 8 - $turn * $slots) * $half}] $volts]
        }
    }
    return $steps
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
    variable plan
    variable pwl_plans
    if {$plan in $pwl_plans} {
        return [pwl_times $index]
    }
    lassign [lindex $passes $index] name mode level count
    set program [expr {$index * $pass_length}]
    set start [expr {$program + $lag}]

    # the sequencer's timeline at the bench. the sequencer takes its settings on the clock edge 2 ns
    # into the pass, passes the clock from 4 ns (an edge every ns), holds rstb low from 8 to 10 ns
    # after four edges, and raises run a quarter period after the edge at 10 ns.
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
        input_step [expr {$last_edge + 4e-9}] read $read \
        tight_from [expr {$run_fall - 16e-9}] loose_from [expr {$run_fall + 4e-9}]
}

# pwl timeline in half periods from the pass start: clock edges from the first, rstb low after four
# edges, run a quarter period after an edge and the clock held four or five edges after run falls.
# the reads start on the whole ns 10.5 ns after run falls, as at 500 mhz. the ramp spans 16 sampling
# intervals centred on the 16 samples plus 0.4 ns of strobe delay, and the input steps 2 ns after the
# edge that closes the last strobe. the ramp leaves only a quarter of a ns on either side, so it is
# centred on the delay at tt (0.37 ns from a clock edge to the fall of a strobe), where the plan runs.
#
# at a 1 ns clock the phases and strobes switch up to 0.45 ns after every edge, and a stop inside a
# clock edge went unreported and put the resumes of the control block out of step. the tight phase
# therefore starts 50 ps before a clock edge, eight periods before the last, and ends half a ns before
# the input step, with the clock already held.
proc channel::pwl_times {index} {
    variable pass_length
    variable passes
    variable period
    lassign [lindex $passes $index] name mode level count
    set start [expr {$index * $pass_length}]
    set half [expr {$period / 2}]
    set run_rise [expr {$start + 7.5 * $half}]
    set run_fall [expr {$run_rise + $count * $half}]
    set last_edge [expr {$run_fall + 0.5 * $half}]
    set centre [expr {$last_edge - 5.5 * $half + 0.4e-9}]
    set input_step [expr {$last_edge + 2 * $half + 2e-9}]
    dict create name $name mode $mode level $level count $count start $start \
        clock_start [expr {$start + $half}] clock_stop [expr {$run_fall + 4.5 * $half}] \
        reset_fall [expr {$start + 4.6 * $half}] reset_rise [expr {$start + 6 * $half}] \
        run_rise $run_rise run_fall $run_fall last_edge $last_edge centre $centre \
        ramp_start [expr {$centre - 8 * $half}] ramp_end [expr {$centre + 8 * $half}] \
        input_step $input_step read [expr {$start + round(($run_fall - $start) * 1e9 + 10.5) * 1e-9}] \
        tight_from [expr {$last_edge - 8 * $period - 50e-12}] loose_from [expr {$input_step - 0.5e-9}]
}

# clock changes {time level} of a pwl pass: a rise on every period from clock_start, held low from
# clock_stop
proc channel::clock_changes {times} {
    variable period
    set changes {}
    for {set t [dict get $times clock_start]} {$t < [dict get $times clock_stop]} {set t [expr {$t + $period}]} {
        lappend changes [list $t 1] [list [expr {$t + $period / 2}] 0]
    }
    return $changes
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
# before run falls to 4 ns after it at 500 mhz, so that the last turn of writes and the stop are tight,
# and loose elsewhere. the last strobe of a stop falls 3.3 ns after run at ss_cold. a cell whose last
# write ran at loose tolerances reads up to 3 mv off, because the steps across its switch's turn-off
# are too long.
proc channel::phases {} {
    set changes [list [list 0 loose]]
    for {set index 0} {$index < [count]} {incr index} {
        set times [times $index]
        lappend changes [list [dict get $times tight_from] tight] [list [dict get $times loose_from] loose]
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
