#!/usr/bin/env tclsh
# cells_ok of a channel bench from the waves that its deck writes (channel.sp, or the plan named first)

source [file join [file dirname [info script]] channel_plan.tcl]

namespace eval channel {
    variable signals {out pos0 pos1 pos2 pos3 run rstb ren rundelayed ph1 ph2
        strb0 strb1 strb2 strb3 strb4 strb5 strb6 strb7
        strb8 strb9 strb10 strb11 strb12 strb13 strb14 strb15}
}

# wrdata file: time and value for every signal on each line
proc channel::read_waves {path} {
    variable signals
    set width [expr {2 * [llength $signals]}]
    set file [open $path]
    set time {}
    set columns [lrepeat [llength $signals] {}]
    set number 0
    while {[gets $file line] >= 0} {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $width} {
            close $file
            error "$path line $number: [llength $words] fields, expected $width"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                close $file
                error "$path line $number: '$word' is not a number"
            }
        }
        lappend time [lindex $words 0]
        set index 0
        foreach {stamp value} $words {
            lset columns $index end+1 $value
            incr index
        }
    }
    close $file
    if {[llength $time] < 2} {
        error "$path holds no waves"
    }
    set waves [dict create time $time]
    foreach name $signals column $columns {
        dict set waves $name $column
    }
    return $waves
}

# index of the last time point at or before t
proc channel::locate {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t lies outside the waves"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc channel::value_at {waves name t} {
    set times [dict get $waves time]
    set values [dict get $waves $name]
    set i [locate $times $t]
    if {$i == [llength $times] - 1} {
        return [lindex $values $i]
    }
    set t0 [lindex $times $i]
    set t1 [lindex $times $i+1]
    set v0 [lindex $values $i]
    set v1 [lindex $values $i+1]
    if {$t1 == $t0} {
        return $v1
    }
    expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}
}

# spread of a signal over a window, end points included
proc channel::spread {waves name from to} {
    set times [dict get $waves time]
    set values [dict get $waves $name]
    set low [value_at $waves $name $from]
    set high $low
    set last [value_at $waves $name $to]
    foreach v [list $last] {
        set low [expr {min($low, $v)}]
        set high [expr {max($high, $v)}]
    }
    for {set i [expr {[locate $times $from] + 1}]} {$i < [llength $times] && [lindex $times $i] < $to} {incr i} {
        set v [lindex $values $i]
        set low [expr {min($low, $v)}]
        set high [expr {max($high, $v)}]
    }
    expr {$high - $low}
}

# rising and falling crossings of half supply within a window
proc channel::crossings {waves name from to threshold} {
    set times [dict get $waves time]
    set values [dict get $waves $name]
    set found {}
    set i [locate $times $from]
    set above [expr {[lindex $values $i] > $threshold}]
    for {incr i} {$i < [llength $times] && [lindex $times $i] <= $to} {incr i} {
        set now [expr {[lindex $values $i] > $threshold}]
        if {$now != $above} {
            lappend found [list [lindex $times $i] [expr {$now ? "rise" : "fall"}]]
            set above $now
        }
    }
    return $found
}

proc channel::median {values} {
    set sorted [lsort -real $values]
    set n [llength $sorted]
    if {$n % 2} {
        return [lindex $sorted [expr {$n / 2}]]
    }
    expr {([lindex $sorted [expr {$n / 2 - 1}]] + [lindex $sorted [expr {$n / 2}]]) / 2.0}
}

# pointer facts of one pass: pos register, first strobe after run, last to fall, strays
proc channel::pointer {waves times threshold} {
    dict with times {}
    set pos 0
    for {set bit 0} {$bit < 4} {incr bit} {
        if {[value_at $waves pos$bit $read] > $threshold} {
            incr pos [expr {1 << $bit}]
        }
    }
    set end [expr {$read + $channel::slots * $channel::slot}]
    set stray 0
    set first {}
    set last {}
    for {set cell 0} {$cell < 16} {incr cell} {
        foreach t [list $reset_fall $read $end] {
            if {[value_at $waves strb$cell $t] > $threshold} {
                incr stray
            }
        }

        # the two newest strobes fall 1 and 2 ns after the last edge, plus the driver delay
        foreach crossing [crossings $waves strb$cell $reset_fall $end $threshold] {
            lassign $crossing t kind
            if {$t < $run_rise || $t > $last_edge + $channel::period + 1.5e-9} {
                incr stray
            }
            if {$kind eq "rise" && $t > $run_rise && ($first eq "" || $t < [lindex $first 0])} {
                set first [list $t $cell]
            }
            if {$kind eq "fall" && ($last eq "" || $t > [lindex $last 0])} {
                set last [list $t $cell]
            }
        }
    }
    dict create pos $pos stray $stray \
        first [expr {$first eq "" ? -1 : [lindex $first 1]}] \
        last [expr {$last eq "" ? -1 : [lindex $last 1]}]
}

# crossings as crossings does, each at the time interpolated between its two points
proc channel::edges {waves name from to threshold} {
    set times [dict get $waves time]
    set values [dict get $waves $name]
    lmap crossing [crossings $waves $name $from $to $threshold] {
        lassign $crossing t kind
        set i [locate $times $t]
        set t0 [lindex $times $i-1]
        set v0 [lindex $values $i-1]
        set v1 [lindex $values $i]
        list [expr {$t0 + ($t - $t0) * ($threshold - $v0) / ($v1 - $v0)}] $kind
    }
}

# the read slots against the plan: ren rises 6 ns into every slot, give or take the bridge and the
# buffer. the reads are taken from the plan, so a slot out of place voids the run. returns the rises.
proc channel::check_slots {waves times threshold} {
    dict with times {}
    set rises [lmap crossing [edges $waves ren $read [expr {$read + $channel::slots * $channel::slot}] $threshold] {
        if {[lindex $crossing 1] ne "rise"} continue
        lindex $crossing 0
    }]
    if {[llength $rises] != $channel::slots} {
        error "pass $name: ren rose [llength $rises] times in the read slots, expected $channel::slots"
    }
    foreach rise $rises cell [lsearch -all [lrepeat $channel::slots x] x] {
        set expected [expr {$read + $cell * $channel::slot + 6e-9}]
        if {abs($rise - $expected) > 0.5e-9} {
            error "pass $name: ren rose at [format %.3f [expr {$rise * 1e9}]] ns in slot $cell, expected [format %.3f [expr {$expected * 1e9}]] ns"
        }
    }
    return $rises
}

# distance from each run edge at the retiming latches to the nearest edge of ph1 or ph2 that closes
# one of them (a falling edge), within a clock period
proc channel::run_margin {waves times threshold} {
    dict with times {}
    set margin {}
    foreach crossing [edges $waves rundelayed [expr {$run_rise - 1e-9}] [expr {$run_fall + 2e-9}] $threshold] {
        set t [lindex $crossing 0]
        foreach phase {ph1 ph2} {
            foreach edge [edges $waves $phase [expr {$t - 2e-9}] [expr {$t + 2e-9}] $threshold] {
                if {[lindex $edge 1] eq "fall"} {
                    set distance [expr {abs([lindex $edge 0] - $t)}]
                    if {$margin eq "" || $distance < $margin} {
                        set margin $distance
                    }
                }
            }
        }
    }
    if {$margin eq ""} {
        error "pass $name: no run edge at the retiming latches with a phase edge beside it"
    }
    return $margin
}

# time from ren rising (one rise a slot, from check_slots) until out stays within 1 mV of its value
# at the end of the slot, worst slot of a pass
proc channel::read_settle {waves times rises} {
    dict with times {}
    set worst 0
    set clock [dict get $waves time]
    set out [dict get $waves out]
    foreach enable $rises cell [lsearch -all [lrepeat $channel::slots x] x] {
        set end [expr {$read + ($cell + 1) * $channel::slot - 0.1e-9}]
        set final [value_at $waves out $end]
        set settled $enable
        # last point outside the band, then the band edge between it and the next point
        for {set i [locate $clock $end]} {$i > 0 && [lindex $clock $i] > $enable} {incr i -1} {
            set error [expr {[lindex $out $i] - $final}]
            if {abs($error) > 1e-3} {
                set next [expr {[lindex $out $i+1] - $final}]
                set band [expr {$error > 0 ? 1e-3 : -1e-3}]
                set t0 [lindex $clock $i]
                set settled [expr {$t0 + ([lindex $clock $i+1] - $t0) * ($error - $band) / ($error - $next)}]
                break
            }
        }
        set worst [expr {max($worst, $settled - $enable)}]
    }
    return $worst
}

# accepted time points a ns through the reads of the passes whose clock is held
proc channel::held_steps {waves} {
    variable clocked_reads
    set times [dict get $waves time]
    set points 0
    set span 0
    for {set index 0} {$index < [count]} {incr index} {
        set pass [times $index]
        if {[dict get $pass name] in $clocked_reads} continue
        set from [dict get $pass read]
        set to [expr {$from + $channel::slots * $channel::slot}]
        incr points [expr {[locate $times $to] - [locate $times $from]}]
        set span [expr {$span + ($to - $from) * 1e9}]
    }
    if {$span == 0} {
        error "no pass reads with its clock held"
    }
    expr {$points / $span}
}

# cells from oldest to newest: the oldest sits at pos + 1
proc channel::age_order {pos} {
    if {![string is integer -strict $pos] || $pos < 0 || $pos > 15} {
        error "pos '$pos' is not a cell index"
    }
    lmap age {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {($pos + 1 + $age) % 16}}
}

# reads of one pass in address order
proc channel::reads {waves times} {
    lmap cell {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {value_at $waves out [read_time $times $cell]}
}

proc channel::judge {waves vdd} {
    variable passes
    set threshold [expr {$vdd / 2}]
    set ok [lrepeat 16 1]
    set report [dict create]
    set reads [dict create]
    set pointer_ok 1

    for {set index 0} {$index < [count]} {incr index} {
        set times [times $index]
        set name [dict get $times name]
        set rises [check_slots $waves $times $threshold]
        set facts [pointer $waves $times $threshold]
        dict set report $name pointer $facts
        dict set report $name run_margin [run_margin $waves $times $threshold]
        dict set report $name read_settle [read_settle $waves $times $rises]
        if {[dict get $facts stray] || [dict get $facts first] != 0 || [dict get $facts last] != [dict get $facts pos]} {
            set pointer_ok 0
        }
        for {set cell 0} {$cell < 16} {incr cell} {
            set t [read_time $times $cell]
            if {[spread $waves out $t [expr {$t + 5e-9}]] > 1e-3} {
                lset ok $cell 0
            }
        }
        dict set reads $name [reads $waves $times]
    }
    if {!$pointer_ok} {
        set ok [lrepeat 16 0]
    }

    # dc levels: median, level step, normal against test where the plan has test passes
    set modes [expr {[dict exists $reads test_low] ? {normal test} : {normal}}]
    foreach name [concat {*}[lmap mode $modes {list ${mode}_low ${mode}_high}]] {
        set values [dict get $reads $name]
        set middle [median $values]
        for {set cell 0} {$cell < 16} {incr cell} {
            if {abs([lindex $values $cell] - $middle) > 10e-3} {
                lset ok $cell 0
            }
        }
    }
    set gains {}
    for {set cell 0} {$cell < 16} {incr cell} {
        foreach mode $modes {
            set step [expr {[lindex [dict get $reads ${mode}_high] $cell] - [lindex [dict get $reads ${mode}_low] $cell]}]
            if {$step < 0.80 * $channel::step || $step > 1.05 * $channel::step} {
                lset ok $cell 0
            }
        }
        foreach level [expr {"test" in $modes ? {low high} : {}}] {
            if {abs([lindex [dict get $reads normal_$level] $cell] - [lindex [dict get $reads test_$level] $cell]) > 10e-3} {
                lset ok $cell 0
            }
        }
        lappend gains [expr {([lindex [dict get $reads normal_high] $cell] - [lindex [dict get $reads normal_low] $cell]) / ($channel::high - $channel::low)}]
    }

    # ramp, input-referred by each cell's own fit, in age order from pos
    set pos [dict get $report ramp pointer pos]
    set inputs {}
    for {set cell 0} {$cell < 16} {incr cell} {
        set gain [lindex $gains $cell]
        if {$gain <= 0} {
            lappend inputs nan
            lset ok $cell 0
            continue
        }
        lappend inputs [expr {$channel::low + ([lindex [dict get $reads ramp] $cell] - [lindex [dict get $reads normal_low] $cell]) / $gain}]
    }
    set expected [expr {$channel::step / 16.0}]
    set steps {}
    set order [age_order $pos]
    for {set age 1} {$age < 16} {incr age} {
        set cell [lindex $order $age]
        set before [lindex $order $age-1]
        if {"nan" in [list [lindex $inputs $cell] [lindex $inputs $before]]} {
            lappend steps nan
            continue
        }
        set rise [expr {[lindex $inputs $cell] - [lindex $inputs $before]}]
        lappend steps $rise
        if {abs($rise - $expected) > 5e-3} {
            lset ok $cell 0
            if {$age == 1} {
                lset ok $before 0
            }
        }
    }
    dict create cells_ok [tcl::mathop::+ {*}$ok] ok $ok pointer_ok $pointer_ok reads $reads gains $gains steps $steps report $report \
        held_steps [held_steps $waves]
}

# readback table: one row a cell in address order, volts per pass, then ok
proc channel::write_reads {result path} {
    set reads [dict get $result reads]
    set file [open $path w]
    puts $file [format "%-5s %s %s" cell [join [lmap name [dict keys $reads] {format %-11s $name}]] ok]
    for {set cell 0} {$cell < 16} {incr cell} {
        puts $file [format "%-5d %s %d" $cell [join [lmap name [dict keys $reads] {format %-11.4f [lindex [dict get $reads $name] $cell]}]] [lindex [dict get $result ok] $cell]]
    }
    close $file
}

proc channel::summary {result} {
    set lines [list "cells_ok = [dict get $result cells_ok]" "pointer_ok = [dict get $result pointer_ok]"]
    dict for {name facts} [dict get $result report] {
        lappend lines "pos_$name = [dict get $facts pointer pos]"
    }
    set margins [lmap facts [dict values [dict get $result report]] {dict get $facts run_margin}]
    lappend lines [format "run_margin_ps = %.0f" [expr {1e12 * [tcl::mathfunc::min {*}$margins]}]]
    lappend lines [format "held_read_steps_per_ns = %.2f" [dict get $result held_steps]]
    set settles [lmap facts [dict values [dict get $result report]] {dict get $facts read_settle}]
    lappend lines [format "read_settle_ns = %.1f" [expr {1e9 * [tcl::mathfunc::max {*}$settles]}]]
    set gains [dict get $result gains]
    lappend lines [format "gain_min = %.4f" [tcl::mathfunc::min {*}$gains]] [format "gain_max = %.4f" [tcl::mathfunc::max {*}$gains]]
    set steps [lsearch -all -inline -not [dict get $result steps] nan]
    if {[llength $steps]} {
        lappend lines [format "ramp_step_min_mv = %.2f" [expr {1e3 * [tcl::mathfunc::min {*}$steps]}]]
        lappend lines [format "ramp_step_max_mv = %.2f" [expr {1e3 * [tcl::mathfunc::max {*}$steps]}]]
    }
    join $lines \n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)] || ![info exists env(SIGNOFF_VDD)]} {
        puts stderr "SIGNOFF_DIR and SIGNOFF_VDD must be set"
        exit 1
    }
    set plan [expr {$argc ? [lindex $argv 0] : "channel"}]
    channel::use $plan
    set result [channel::judge [channel::read_waves [file join $env(SIGNOFF_DIR) $plan.txt]] $env(SIGNOFF_VDD)]
    channel::write_reads $result [file join $env(SIGNOFF_DIR) ${plan}_reads.txt]
    puts [channel::summary $result]
}
