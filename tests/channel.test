package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. tcl channel_check.tcl]

# an ideal channel's waves, with one slip applied where asked
proc ideal_waves {args} {
    array set slip {swap {} track -1 pos_offset 0 reset_strobe -1 gain 0.9 unsettled -1 first 0 invert 0 stuck -1
        run_delay 0.1e-9 ren_offset 0 test_offset 0}
    array set slip $args
    set vdd 1.2
    set corners [dict create]
    foreach name $channel::signals {
        dict set corners $name {}
    }
    set edge 50e-12

    for {set index 0} {$index < [channel::count]} {incr index} {
        set times [channel::times $index]
        dict with times {}
        set stop [expr {$read + 16 * $channel::slot}]

        # input seen by the cells
        if {$level eq "ramp"} {
            set input [list [list $start $channel::low] [list $ramp_start $channel::low] [list $ramp_end $channel::high] \
                           [list $input_step $channel::high] [list [expr {$input_step + $edge}] $channel::low]]
        } else {
            set before [channel::level $level]
            set after [expr {$level eq "low" ? $before + $channel::step : $before - $channel::step}]
            set input [list [list $start $before] [list $input_step $before] [list [expr {$input_step + $edge}] $after]]
        }

        # strobes: cell 0 first, one each clock edge, each high a period, 0.5 ns behind its edge
        set half [expr {$channel::period / 2}]
        set rises {}
        for {set t [expr {$run_rise + 1.5 * $half + 0.5e-9}]; set n $slip(first)} {$t <= $last_edge + 0.5e-9 + 1e-12} {set t [expr {$t + $half}]; incr n} {
            lappend rises [list [expr {$n % 16}] $t]
        }
        set newest [lindex $rises end 0]
        set held [lrepeat 16 {}]
        foreach rise $rises {
            lassign $rise cell t
            set strobe $cell
            foreach {a b} $slip(swap) {
                if {$cell == $a} {set strobe $b} elseif {$cell == $b} {set strobe $a}
            }
            set fall [expr {$t + $channel::period}]
            dict lappend corners strb$strobe [list [expr {$t - $edge}] 0] [list $t $vdd] [list $fall $vdd] [list [expr {$fall + $edge}] 0]
            lset held $strobe $fall
        }
        if {$slip(stuck) >= 0} {
            dict lappend corners strb$slip(stuck) [list [expr {$last_edge + $channel::period}] $vdd] [list $stop $vdd]
        }
        if {$slip(reset_strobe) >= 0} {
            dict lappend corners strb$slip(reset_strobe) [list $reset_fall 0] [list [expr {$reset_fall + $edge}] $vdd] [list $reset_rise $vdd] [list [expr {$reset_rise + $edge}] 0]
        }

        # pos register
        set pos [expr {($newest + $slip(pos_offset)) % 16}]
        for {set bit 0} {$bit < 4} {incr bit} {
            set level_bit [expr {(($pos >> $bit) & 1) ? $vdd : 0}]
            dict lappend corners pos$bit [list [expr {$last_edge + 1e-9}] $level_bit] [list $stop $level_bit]
        }
        dict lappend corners run [list $run_rise 0] [list [expr {$run_rise + $edge}] $vdd] [list $run_fall $vdd] [list [expr {$run_fall + $edge}] 0]
        dict lappend corners rstb [list $reset_fall $vdd] [list [expr {$reset_fall + $edge}] 0] [list $reset_rise 0] [list [expr {$reset_rise + $edge}] $vdd]

        # run at the retiming latches, and the phases closing 20 ps after the clock edges
        set delay $slip(run_delay)
        dict lappend corners rundelayed [list [expr {$run_rise + $delay}] 0] [list [expr {$run_rise + $delay + $edge}] $vdd] \
            [list [expr {$run_fall + $delay}] $vdd] [list [expr {$run_fall + $delay + $edge}] 0]
        for {set t [expr {$run_rise - 3.5 * $half}]; set k 0} {$t < $run_fall + 4 * $half} {set t [expr {$t + $half}]; incr k} {
            set phase [expr {$k % 2 ? "ph2" : "ph1"}]
            dict lappend corners $phase [list [expr {$t - 0.6 * $half}] 0] [list [expr {$t - 0.6 * $half + $edge}] $vdd] \
                [list [expr {$t + 20e-12}] $vdd] [list [expr {$t + 20e-12 + $edge}] 0]
        }

        # reads: settle within 10 ns of the slot start
        for {set cell 0} {$cell < 16} {incr cell} {
            set sampled [expr {$cell == $slip(track) ? [lindex $input end end] : [pwl $input [lindex $held $cell]]}]
            set level [expr {0.9 + ($slip(invert) ? -1 : 1) * $slip(gain) * $sampled + ($mode eq "test" ? $slip(test_offset) : 0)}]
            set slot [expr {$read + $cell * $channel::slot}]
            set settled [expr {$slot + ($cell == $slip(unsettled) ? 48e-9 : 10e-9)}]
            dict lappend corners out [list [expr {$slot + 8e-9}] 1.6] [list $settled $level] [list [expr {$slot + $channel::slot - $edge}] $level]
            set enable [expr {$slot + 6e-9 + $slip(ren_offset)}]
            dict lappend corners ren [list $enable 0] [list [expr {$enable + $edge}] $vdd] \
                [list [expr {$slot + $channel::slot - $edge}] $vdd] [list [expr {$slot + $channel::slot}] 0]
        }
    }
    grid $corners
}

proc pwl {corners t} {
    set last [lindex $corners 0 1]
    foreach corner $corners {
        lassign $corner time value
        if {$time > $t} {
            lassign $previous t0 v0
            return [expr {$v0 + ($value - $v0) * ($t - $t0) / ($time - $t0)}]
        }
        set previous $corner
        set last $value
    }
    return $last
}

# every signal on one common time axis
proc grid {corners} {
    set times [list 0.0 [channel::stop_time]]
    dict for {name list} $corners {
        foreach corner $list {
            lappend times [lindex $corner 0]
        }
    }
    set times [lsort -real -unique $times]
    set waves [dict create time $times]
    dict for {name list} $corners {
        set list [lsort -real -index 0 $list]
        if {$list eq ""} {
            set list {{0.0 0.0}}
        }
        set first [list [list 0.0 [lindex $list 0 1]]]
        set values {}
        set i 0
        set all [concat $first $list]
        foreach t $times {
            while {$i < [llength $all] - 1 && [lindex $all $i+1 0] <= $t} {
                incr i
            }
            if {$i == [llength $all] - 1} {
                lappend values [lindex $all $i 1]
            } else {
                lassign [lindex $all $i] t0 v0
                lassign [lindex $all $i+1] t1 v1
                lappend values [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
            }
        }
        dict set waves $name $values
    }
    return $waves
}

proc cells {args} {
    dict get [channel::judge [ideal_waves {*}$args] 1.2] cells_ok
}

test channel-ideal {an ideal channel passes every cell} -body {
    cells
} -result 16

test channel-ideal-steps {ramp steps are 15.6 mV} -body {
    set steps [dict get [channel::judge [ideal_waves] 1.2] steps]
    list [llength $steps] [format %.1f [expr {1e3 * [tcl::mathfunc::min {*}$steps]}]] [format %.1f [expr {1e3 * [tcl::mathfunc::max {*}$steps]}]]
} -result {15 15.6 15.6}

test channel-swapped-strobes {swapped strobes fail the cells around them} -body {
    expr {[cells swap {5 6}] <= 14}
} -result 1

test channel-swapped-strobes-reverse {the same pair named the other way fails alike} -body {
    expr {[cells swap {6 5}] == [cells swap {5 6}]}
} -result 1

test channel-still-tracking {a cell still tracking after the stop fails} -body {
    expr {[cells track 9] < 16}
} -result 1

test channel-wrong-pos {a pos one off fails every cell} -body {
    list [cells pos_offset 1] [cells pos_offset 15]
} -result {0 0}

test channel-reset-strobe {a strobe raised by rstb fails every cell} -body {
    cells reset_strobe 3
} -result 0

test channel-stuck-strobe {a strobe left high through the readout fails every cell} -body {
    cells stuck 7
} -result 0

test channel-first-strobe {a start on another cell than 0 fails} -body {
    cells first 1
} -result 0

test channel-half-gain {a gain of half fails the level window} -body {
    cells gain 0.45
} -result 0

test channel-inverted {an inverting read path fails} -body {
    cells invert 1
} -result 0

test channel-test-mode-offset {test mode 12 mV off normal mode fails every cell, 8 mV passes} -body {
    list [cells test_offset 12e-3] [cells test_offset -8e-3] [cells test_offset -12e-3]
} -result {0 16 0}

test channel-unsettled {a read still moving in the last 5 ns fails that cell} -body {
    cells unsettled 4
} -result 15

test channel-run-margin {run 100 ps after its quarter period lies 420 ps before the next closing edge} -body {
    format %.0f [expr {1e12 * [dict get [channel::judge [ideal_waves] 1.2] report ramp run_margin]}]
} -result 420

test channel-run-margin-late {run 450 ps after its quarter period lies 70 ps before the next closing edge} -body {
    set result [channel::judge [ideal_waves run_delay 0.45e-9] 1.2]
    list [format %.0f [expr {1e12 * [dict get $result report normal_low run_margin]}]] \
        [string match "*run_margin_ps = 70*" [channel::summary $result]]
} -result {70 1}

test channel-run-margin-after {run 530 ps after its quarter period lies 10 ps after the closing edge} -body {
    format %.0f [expr {1e12 * [dict get [channel::judge [ideal_waves run_delay 0.53e-9] 1.2] report test_high run_margin]}]
} -result 10

test channel-read-settle {out enters the 1 mV band just before 10 ns into a slot, 4 ns after ren} -body {
    set settle [dict get [channel::judge [ideal_waves] 1.2] report normal_low read_settle]
    expr {$settle > 3.9e-9 && $settle < 4.0e-9}
} -result 1

test channel-read-settle-worst {one cell settling at 48 ns sets the worst, whichever cell it is, 42 ns after ren less its last mV} -body {
    set result [channel::judge [ideal_waves unsettled 4] 1.2]
    set other [channel::judge [ideal_waves unsettled 12] 1.2]
    set first [dict get $result report normal_low read_settle]
    set second [dict get $other report normal_low read_settle]
    list [expr {$first > 41e-9 && $first < 42e-9}] [expr {$second > 41e-9 && $second < 42e-9}] \
        [string match "*read_settle_ns = 41.*" [channel::summary $result]]
} -result {1 1 1}

test channel-slot-late {a read slot 1 ns late against the plan voids the run} -body {
    channel::judge [ideal_waves ren_offset 1e-9] 1.2
} -returnCodes error -match glob -result {*ren rose at*slot 0*}

# waves with a time point every 0.5 ns, and every 0.25 ns where asked
proc even_waves {dense} {
    set times {}
    set t 0.0
    set stop [channel::stop_time]
    while {$t <= $stop} {
        lappend times $t
        set inside 0
        foreach window $dense {
            if {$t >= [lindex $window 0] && $t < [lindex $window 1]} {
                set inside 1
            }
        }
        set t [expr {$t + ($inside ? 0.25e-9 : 0.5e-9)}]
    }
    dict create time $times
}

test channel-held-steps {two points a ns through the held reads} -body {
    format %.2f [channel::held_steps [even_waves {}]]
} -result 2.00

test channel-held-steps-clocked {dense reads in the clocked pass do not count, dense held reads do} -body {
    set clocked [channel::times 1]
    set held [channel::times 2]
    set window [list [dict get $clocked read] [expr {[dict get $clocked read] + 800e-9}]]
    set first [format %.2f [channel::held_steps [even_waves [list $window]]]]
    set window [list [dict get $held read] [expr {[dict get $held read] + 800e-9}]]
    list $first [format %.2f [channel::held_steps [even_waves [list $window]]]]
} -result {2.00 2.50}

test channel-missing-file {a missing wave file is an error} -body {
    channel::read_waves [file join [file dirname [info script]] cases no_such_file.txt]
} -returnCodes error -match glob -result *

proc wave_line {time value count} {
    join [lrepeat $count "$time $value"]
}

test channel-garbled-file {a garbled wave file is an error} -setup {
    set count [llength $channel::signals]
    set path [makeFile "[wave_line 0.0 0.5 $count]\n[wave_line 1e-9 0.5 [expr {$count - 1}]] 1e-9 0.5x" channel_garbled.txt]
} -body {
    channel::read_waves $path
} -cleanup {
    removeFile channel_garbled.txt
} -returnCodes error -match glob -result {*not a number*}

test channel-short-line {a line with fields missing is an error} -setup {
    set count [llength $channel::signals]
    set path [makeFile "[wave_line 0.0 0.5 $count]\n[wave_line 1e-9 0.5 [expr {$count - 1}]]" channel_short.txt]
} -body {
    channel::read_waves $path
} -cleanup {
    removeFile channel_short.txt
} -returnCodes error -match glob -result {*fields*}

test channel-age-order {the oldest cell follows pos} -body {
    list [lrange [channel::age_order 5] 0 1] [lindex [channel::age_order 5] end] [lindex [channel::age_order 15] 0]
} -result {{6 7} 5 0}

test channel-age-order-range {a pos outside 0 to 15 is refused} -body {
    channel::age_order 16
} -returnCodes error -match glob -result {*not a cell index*}

# every pass is tight from a turn before its stop until its last strobe has fallen
proc tight_windows {} {
    set windows {}
    set from {}
    foreach change [channel::phases] {
        lassign $change time name
        if {$name eq "tight"} {
            set from $time
        } elseif {$from ne ""} {
            lappend windows [list $from $time]
            set from {}
        }
    }
    return $windows
}

test channel-phases-start {the run starts loose} -body {
    lindex [channel::phases] 0
} -result {0 loose}

test channel-phases-cover {each pass is tight over its last turn and its stop, before its reads} -body {
    set missed {}
    foreach window [tight_windows] index {0 1 2 3 4} {
        set times [channel::times $index]
        lassign $window from to
        set last_edge [dict get $times last_edge]
        if {$from > $last_edge - 15e-9 || $to < $last_edge + 3.3e-9 || $to >= [dict get $times read]} {
            lappend missed [dict get $times name]
        }
    }
    list [llength [tight_windows]] $missed
} -result {5 {}}

test channel-phases-pulse {the pulse plan is tight over its pulse} -setup {
    channel::use pulse
} -body {
    set times [channel::times 0]
    lassign [lindex [tight_windows] 0] from to
    expr {$from <= [dict get $times last_edge] - 12e-9 && $to > [dict get $times last_edge] + 3.3e-9}
} -cleanup {
    channel::use channel
} -result 1

# the 2 gs/s plan: a 1 ns clock, pwl controls and no test pass
proc edges_between {times from to} {
    set count 0
    for {set t [dict get $times clock_start]} {$t < [dict get $times clock_stop]} {set t [expr {$t + $channel::period}]} {
        foreach edge [list $t [expr {$t + $channel::period / 2}]] {
            if {$edge > $from && $edge < $to} {
                incr count
            }
        }
    }
    return $count
}

test channel-2g-ideal {an ideal channel at 2 gs/s passes every cell without a test pass} -setup {
    channel::use channel_2g
} -body {
    set result [channel::judge [ideal_waves] 1.2]
    set steps [dict get $result steps]
    list [dict get $result cells_ok] [dict keys [dict get $result reads]] \
        [format %.1f [expr {1e3 * [tcl::mathfunc::min {*}$steps]}]] [format %.1f [expr {1e3 * [tcl::mathfunc::max {*}$steps]}]]
} -cleanup {
    channel::use channel
} -result {16 {normal_low normal_high ramp} 15.6 15.6}

test channel-2g-slips {swapped strobes, half gain, a stuck strobe and a pos one off fail at 2 gs/s} -setup {
    channel::use channel_2g
} -body {
    list [expr {[cells swap {6 5}] <= 14}] [cells gain 0.45] [cells stuck 7] [cells pos_offset 1] [cells track 9]
} -cleanup {
    channel::use channel
} -result {1 0 0 0 15}

test channel-2g-timeline {1 ns clock: four edges before rstb, run a quarter period off the edges, four or five edges after it falls} -setup {
    channel::use channel_2g
} -body {
    lmap index {0 1} {
        set times [channel::times $index]
        dict with times {}
        set offsets [lmap t [list $run_rise $run_fall] {format %.2f [expr {fmod(($t - $clock_start) * 1e9, 0.5)}]}]
        list [edges_between $times 0 $reset_fall] $offsets [edges_between $times $run_fall 1] \
            [expr {$input_step > $clock_stop + 0.5e-9 && $input_step < $read}]
    }
} -cleanup {
    channel::use channel
} -result {{4 {0.25 0.25} 4 1} {4 {0.25 0.25} 5 1}}

test channel-2g-ramp {the ramp rises 250 mV over 16 sampling intervals of 0.5 ns} -setup {
    channel::use channel_2g
} -body {
    set times [channel::times 2]
    format %.2f [expr {([dict get $times ramp_end] - [dict get $times ramp_start]) * 1e9}]
} -cleanup {
    channel::use channel
} -result 8.00

test channel-2g-phases {each 2 gs/s pass is tight over its last turn and its stop, before its input step} -setup {
    channel::use channel_2g
} -body {
    set missed {}
    foreach window [tight_windows] index {0 1 2} {
        set times [channel::times $index]
        lassign $window from to
        set last_edge [dict get $times last_edge]
        if {$from > $last_edge - 7.5e-9 || $to < $last_edge + 2e-9 || $to >= [dict get $times input_step]} {
            lappend missed [dict get $times name]
        }
    }
    list [llength [tight_windows]] $missed
} -cleanup {
    channel::use channel
} -result {3 {}}

test channel-model-stretches {the model plan holds 0.70, 0.825 and 0.95 V from sample ages 0, 5 and 11 over the last two turns} -setup {
    channel::use model
} -body {
    set times [channel::times 0]
    set centre [dict get $times centre]
    lmap step [channel::stretch_steps $times] {
        list [format %.1f [expr {([lindex $step 0] - $centre) * 1e9}]] [lindex $step 1]
    }
} -cleanup {
    channel::use channel
} -result {{-24.0 0.70} {-19.0 0.825} {-13.0 0.95} {-8.0 0.70} {-3.0 0.825} {3.0 0.95}}

test channel-clock-changes {a rise every period from the clock start, the clock low from its stop} -setup {
    channel::use model_capture
} -body {
    set changes [channel::clock_changes [channel::times 0]]
    list [llength $changes] [lmap change [list [lindex $changes 0] [lindex $changes 1] [lindex $changes end]] {
        list [format %.1f [expr {[lindex $change 0] * 1e9}]] [lindex $change 1]
    }]
} -cleanup {
    channel::use channel
} -result {32 {{1.0 1} {2.0 0} {32.0 0}}}

test channel-plan-period {the 500 mhz plan is back on a 2 ns clock after the 2 gs/s plan} -body {
    channel::use channel_2g
    channel::use channel
    list [format %.1f [expr {$channel::period * 1e9}]] [format %.1f [expr {[dict get [channel::times 0] run_rise] * 1e9}]]
} -result {2.0 11.5}

test channel-plan-unknown {an unknown plan is refused} -body {
    channel::use channel_5g
} -returnCodes error -result {no bench plan 'channel_5g'}

cleanupTests
