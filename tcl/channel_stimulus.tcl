#!/usr/bin/env tclsh
# writes benches/PLAN_stimulus.inc and benches/PLAN_program.svh, or the two files named second and
# third, from tcl/channel_plan.tcl (make stimulus). a plan without the sequencer gets its controls as
# pwl sources in the stimulus and no program.

source [file join [file dirname [info script]] channel_plan.tcl]

set plan [expr {$argc ? [lindex $argv 0] : "channel"}]
channel::use $plan

set edge 50e-12

# read controls pass through kit buffers, so slower source edges only save time steps
set control_edge 300e-12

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

# pwl of an analog level from {time volts} corners, each held until the next
proc level_pwl {corners} {
    global edge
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

# clock and controls of one pass for a plan without the sequencer. read slots in address order: ren low
# and precharge on, address at 1 ns, ren high as the precharge ends at 6 ns. precharge is held between
# passes, so that rbus and out wait at vpre.
proc pwl_controls {times} {
    global controls
    set period $channel::period
    dict with times {}
    for {set t $clock_start} {$t < $clock_stop} {set t [expr {$t + $period}]} {
        dict lappend controls clock [list $t 1] [list [expr {$t + $period / 2}] 0]
    }
    dict lappend controls reset [list $reset_fall 0] [list $reset_rise 1]
    dict lappend controls run [list $run_rise 1] [list $run_fall 0]
    dict lappend controls test [list $start [expr {$mode eq "test"}]]
    for {set cell 0} {$cell < $channel::slots} {incr cell} {
        set slot [expr {$read + $cell * $channel::slot}]
        for {set bit 0} {$bit < 4} {incr bit} {
            dict with controls {
                lset address $bit end+1 [list [expr {$slot + 1e-9}] [expr {($cell >> $bit) & 1}]]
            }
        }
        dict lappend controls precharge [list $slot 1] [list [expr {$slot + 6e-9}] 0]
        dict lappend controls enable [list [expr {$slot + 6e-9}] 1] [list [expr {$slot + $channel::slot}] 0]
    }
    dict lappend controls precharge [list [expr {$read + $channel::slots * $channel::slot + 2e-9}] 1]
}

set input {}
set tester {}
set calls {}
set marks {}
set pwl [expr {$plan in $channel::pwl_plans}]
set controls [dict create clock {} reset {} run {} test {} enable {} precharge {} address {{} {} {} {}}]
set middle [expr {($channel::low + $channel::high) / 2}]

for {set index 0} {$index < [channel::count]} {incr index} {
    set times [channel::times $index]
    dict with times {}

    if {!$pwl} {
        lappend calls [format {pass("%s", %d, 1'b%d, 1'b%d, %d, 1'b%d);} $name [expr {round($program * 1e12)}] \
            [expr {$mode eq "test"}] [expr {$level eq "high"}] $count [expr {$name in $channel::clocked_reads}]]
        foreach event [channel::events $index] {
            lappend marks [expr {$event + $channel::lag - 10e-12}]
        }
    }

    # levels, then the step after the stop
    if {$level eq "ramp"} {
        set before $channel::low
        lappend input [list $start $before] [list $ramp_start $before] [list $ramp_end $channel::high ramp]
        set after [expr {$channel::high - $channel::step}]
    } elseif {$level eq "pulse"} {
        lappend input {*}[channel::pulse_shape $times]
        set after [expr {$channel::low + $channel::step}]
    } else {
        set before [channel::level $level]
        set after [expr {$level eq "low" ? $before + $channel::step : $before - $channel::step}]
        if {$mode eq "test"} {
            lappend tester [list $start $before]
        } else {
            lappend input [list $start $before]
        }
    }
    if {$mode eq "test"} {
        lappend tester [list $input_step $after]
    } else {
        lappend input [list $input_step $after]
    }
    if {$pwl} {
        pwl_controls $times
    }
}
if {$tester eq ""} {
    set tester [list [list 0 $middle]]
}

set root [file join [file dirname [info script]] ..]
set target [expr {$argc > 1 ? [lindex $argv 1] : [file join $root benches ${plan}_stimulus.inc]}]
set listing [expr {$argc > 2 ? [lindex $argv 2] : [file join $root benches ${plan}_program.svh]}]
set generated "generated by tcl/channel_stimulus.tcl $plan from tcl/channel_plan.tcl, do not edit"

if {!$pwl} {
    file mkdir [file dirname $listing]
    set out [open $listing w]
    puts $out "// $generated"
    puts $out [join $calls \n]
    close $out
}

file mkdir [file dirname $target]
set out [open $target w]
puts $out "* $generated"
if {$pwl} {
    dict with controls {
        puts $out [card vclkp clkp_source 0 [logic_pwl $clock 0 $edge]]
        puts $out [card vclkn clkn_source 0 [logic_pwl [lmap change $clock {list [lindex $change 0] [expr {1 - [lindex $change 1]}]}] 1 $edge]]
        puts $out [card vrstb rstb_source 0 [logic_pwl $reset 1 $edge]]
        puts $out [card vrun run_source 0 [logic_pwl $run 0 $edge]]
        puts $out [card vtest test_source 0 [logic_pwl $test 0 $edge]]
        puts $out [card vren ren_source 0 [logic_pwl $enable 0 $control_edge]]
        puts $out [card vpre pre_source 0 [logic_pwl $precharge 1 $control_edge]]
        for {set bit 0} {$bit < 4} {incr bit} {
            puts $out [card vraddr$bit raddr${bit}_source 0 [logic_pwl [lindex $address $bit] 0 $control_edge]]
        }
    }
} else {
    puts $out ".model tester d_cosim simulation=\"ivlng\" sim_args=\[\"\$ROOT/build/cosim/${plan}.vvp\"\] delay=[expr {$channel::lag * 1e9}]n"
}
puts $out [card vin in_source 0 [level_pwl $input]]

# a time mark 10 ps before each of the sequencer's outputs reaches the bench. d_cosim cannot take
# back a step that has passed an event by more than its delay, so a step must end in between, and
# ending it just before the output's own break point costs the fewest steps.
if {!$pwl} {
    set points {}
    foreach mark $marks {
        lappend points [ns $mark] [expr {[llength $points] % 4 ? "1m" : 0}]
    }
    puts $out [card vmark mark 0 $points]
}
puts $out [card vvtest vtest_source 0 [level_pwl $tester]]

# run in phases of tolerance. xspice cuts trtol from 7 to 1 in a deck with a devices, which halves
# the steps; the bridges carry logic only, so the analog steps keep ngspice's own trtol.
if {$plan in $channel::phased} {
    set phases [channel::phases]
    puts $out ".control"
    if {!$pwl} {
        puts $out "set xtrtol=7"
    }
    puts $out "option [dict get $channel::tolerances [lindex $phases 0 1]]"
    foreach change [lrange $phases 1 end] {
        puts $out "stop when time=[ns [lindex $change 0]]"
    }
    puts $out "run"
    foreach change [lrange $phases 1 end] {
        puts $out "option [dict get $channel::tolerances [lindex $change 1]]"
        puts $out "resume"
    }
    puts $out ".endc"
}
close $out
