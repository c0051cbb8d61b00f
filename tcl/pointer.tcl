# strobe order, width, quiet time and stop position from the pointer bench

namespace eval pointer {
    variable cells 16
    variable width_tolerance 0.15

    # times in clock periods, the period taken from the clock in the data

    # power-up clearing is allowed before this time ahead of the first start
    variable quiet_before 1.5

    # position is read at these delays after the last strobe falls
    variable position_delays {0.25 0.5}
}

proc pointer::read_table {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 3} {
        error "$path has no data"
    }
    set names {}
    foreach name [lindex $lines 0] {
        if {[regexp {^v\((.*)\)$} $name -> inner]} {
            set name $inner
        }
        lappend names $name
    }
    if {[lindex $names 0] ne "time"} {
        error "$path does not start with a time column"
    }
    foreach name $names {
        set columns($name) {}
    }
    set count [llength $names]
    set number 1
    set last -1.0
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} length] || $length != $count} {
            error "$path line $number has the wrong number of fields"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                error "$path line $number holds '$value'"
            }
            lappend columns($name) $value
        }
        set now [lindex $line 0]
        if {$now <= $last} {
            error "$path line $number goes back in time"
        }
        set last $now
    }
    return [array get columns]
}

# high pulses as {rise fall}; an open end is given as the first or last time
proc pointer::pulses {times values level} {
    set result {}
    set high [expr {[lindex $values 0] > $level}]
    set rise [expr {$high ? "start" : ""}]
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach now [lrange $times 1 end] value [lrange $values 1 end] {
        set state [expr {$value > $level}]
        if {$state != $high} {
            set crossing [expr {$previous_time + ($level - $previous) * ($now - $previous_time) / double($value - $previous)}]
            if {$state} {
                set rise $crossing
            } else {
                lappend result [list $rise $crossing]
            }
            set high $state
        }
        set previous_time $now
        set previous $value
    }
    if {$high} {
        lappend result [list $rise end]
    }
    return $result
}

# clock period from the rising crossings, which must be evenly spaced
proc pointer::clock_period {rising} {
    if {[llength $rising] < 3} {
        error "the clock has fewer than three rising edges"
    }
    set intervals {}
    foreach earlier [lrange $rising 0 end-1] later [lrange $rising 1 end] {
        lappend intervals [expr {$later - $earlier}]
    }
    set period [lindex [lsort -real $intervals] [expr {[llength $intervals] / 2}]]
    foreach interval $intervals {
        if {abs($interval - $period) > 0.05 * $period} {
            error "the clock is not periodic"
        }
    }
    return $period
}

# latest of the sorted edges at or before a time, or an empty string
proc pointer::edge_before {edges when} {
    set index [lsearch -sorted -real -bisect $edges $when]
    if {$index < 0} {
        return ""
    }
    lindex $edges $index
}

proc pointer::value_at {times values when} {
    set index [lsearch -sorted -real -bisect $times $when]
    if {$index < 0 || $index >= [llength $times] - 1} {
        error "no data at [format %.3g $when] s"
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    expr {$v0 + ($v1 - $v0) * ($when - $t0) / ($t1 - $t0)}
}

proc pointer::check {path} {
    variable cells
    variable width_tolerance
    variable quiet_before
    variable position_delays

    array set columns [read_table $path]
    set needed {time clkp run}
    for {set i 0} {$i < $cells} {incr i} {
        lappend needed strb$i
    }
    lappend needed pos0 pos1 pos2 pos3
    foreach name $needed {
        if {![info exists columns($name)]} {
            error "$path has no column $name"
        }
    }
    set times $columns(time)
    set end [lindex $times end]

    # run windows, at half the run swing
    set level [expr {0.5 * [tcl::mathfunc::max {*}$columns(run)]}]
    if {$level < 0.2} {
        error "run never rises"
    }
    set windows {}
    foreach pulse [pulses $times $columns(run) $level] {
        lassign $pulse rise fall
        if {$rise eq "start" || $fall eq "end"} {
            error "run is high at an end of the data"
        }
        lappend windows [list $rise $fall]
    }

    # clock edges; masters (even cells) open as clkp falls, slaves as it rises
    set rising {}
    set falling {}
    foreach pulse [pulses $times $columns(clkp) $level] {
        lassign $pulse rise fall
        if {$rise ne "start"} {
            lappend rising $rise
        }
        if {$fall ne "end"} {
            lappend falling $fall
        }
    }
    set period [clock_period $rising]
    set width $period
    set edges_both [lsort -real [concat $rising $falling]]

    # strobe delay from the launching edge, over the strobes that rise while run is high
    set strobe_delay ""
    for {set i 0} {$i < $cells} {incr i} {
        set edges [expr {$i % 2 ? $rising : $falling}]
        foreach pulse [pulses $times $columns(strb$i) $level] {
            set rise [lindex $pulse 0]
            if {$rise eq "start"} {
                continue
            }
            set edge [edge_before $edges $rise]
            foreach window $windows {
                lassign $window start stop
                if {$rise >= $start && $rise <= $stop && $edge ne ""} {
                    set delay [expr {$rise - $edge}]
                    if {$strobe_delay eq "" || $delay > $strobe_delay} {
                        set strobe_delay $delay
                    }
                }
            }
        }
    }
    if {$strobe_delay eq ""} {
        error "no strobe rises while run is high"
    }

    # run is retimed on both clock edges, so after it falls the first edge can still launch
    # one strobe, which rises one strobe delay later
    set stop_latency [expr {0.5 * $period + $strobe_delay}]

    set quiet_start [expr {[lindex $windows 0 0] - $quiet_before * $period}]
    if {$quiet_start < [lindex $times 0]} {
        error "no quiet time before the first start"
    }

    # sort each strobe pulse into a run window, or mark the strobe bad
    for {set i 0} {$i < $cells} {incr i} {
        set bad($i) 0
        set fired($i) 0
    }
    set sequences {}
    foreach window $windows {
        lappend sequences {}
    }
    set low [expr {$width * (1 - $width_tolerance)}]
    set high [expr {$width * (1 + $width_tolerance)}]
    for {set i 0} {$i < $cells} {incr i} {
        foreach pulse [pulses $times $columns(strb$i) $level] {
            lassign $pulse rise fall
            if {$fall ne "end" && $fall < $quiet_start} {
                continue
            }
            set owner -1
            if {$rise ne "start"} {
                set index 0
                foreach window $windows {
                    lassign $window start stop
                    if {$rise >= $start && $rise <= $stop + $stop_latency} {
                        set owner $index
                    }
                    incr index
                }
            }
            if {$owner < 0 || $fall eq "end"} {
                set bad($i) 1
                continue
            }
            set length [expr {$fall - $rise}]
            if {$length < $low || $length > $high} {
                set bad($i) 1
            }
            set fired($i) 1
            lset sequences $owner [concat [lindex $sequences $owner] [list [list $rise $fall $i]]]
        }
    }

    # order from cell 0, sampling instants, and the newest cell of each stop
    set spacings {}
    set newest {}
    set stops {}
    foreach sequence $sequences window $windows {
        set sequence [lsort -real -index 0 $sequence]
        if {[llength $sequence] == 0} {
            error "no strobe fired in a run window"
        }
        set position 0
        set previous_fall ""
        foreach pulse $sequence {
            lassign $pulse rise fall cell
            if {$cell != $position % $cells} {
                set bad($cell) 1
            }
            if {$previous_fall ne ""} {
                lappend spacings [expr {$fall - $previous_fall}]
            }
            set previous_fall $fall
            incr position
        }
        lappend newest [list [lindex $sequence end 2] [lindex $sequence end 1]]

        # how the stop went: strobes rising after run falls, and the clock edge after run falls
        # (1 for the first) that launched the last of them
        set stop [lindex $window 1]
        set after 0
        foreach pulse $sequence {
            if {[lindex $pulse 0] > $stop} {
                incr after
            }
        }
        lassign [lindex $sequence end] rise fall cell
        set launch [edge_before [expr {$cell % 2 ? $rising : $falling}] $rise]
        set previous [edge_before $edges_both $stop]
        if {$launch eq "" || $previous eq ""} {
            error "a stop comes before the first clock edge"
        }
        set edge 0
        foreach time $edges_both {
            if {$time > $stop && $time <= $launch} {
                incr edge
            }
        }
        set offset [expr {$stop - $previous}]
        lappend stops [dict create after $after edge $edge offset_ps [expr {1e12 * $offset}] \
            rise_ps [expr {1e12 * ($rise - $stop)}] fall_ps [expr {1e12 * ($fall - $stop)}]]
    }
    if {[llength $spacings] == 0} {
        error "no pair of sampling instants"
    }

    # position after each stop, read twice before the next start
    set position_ok 1
    set positions {}
    set phases {}
    set index 0
    foreach item $newest {
        lassign $item cell last_fall
        set next_start [expr {$index + 1 < [llength $windows] ? [lindex $windows $index+1 0] : $end}]
        set read {}
        foreach delay $position_delays {
            set when [expr {$last_fall + $delay * $period}]
            if {$when >= $next_start} {
                error "no time to read the position after stop [expr {$index + 1}]"
            }
            set value 0
            for {set bit 0} {$bit < 4} {incr bit} {
                if {[value_at $times $columns(pos$bit) $when] > $level} {
                    incr value [expr {1 << $bit}]
                }
            }
            lappend read $value
        }
        foreach value $read {
            if {$value != $cell} {
                set position_ok 0
            }
        }
        lappend positions [lindex $read end]
        lappend phases [expr {$cell % 2}]
        incr index
    }
    if {[lsort -unique $phases] ne {0 1}} {
        error "the stops cover one phase only"
    }

    set count 0
    for {set i 0} {$i < $cells} {incr i} {
        if {!$bad($i) && $fired($i)} {
            incr count
        }
    }
    if {!$position_ok} {
        set count 0
    }
    dict create strobes_ok $count \
        spacing_min_ps [expr {1e12 * [tcl::mathfunc::min {*}$spacings]}] \
        spacing_max_ps [expr {1e12 * [tcl::mathfunc::max {*}$spacings]}] \
        period_ps [expr {1e12 * $period}] \
        strobe_delay_ps [expr {1e12 * $strobe_delay}] \
        stop_latency_ps [expr {1e12 * $stop_latency}] \
        stops $stops \
        positions $positions
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 0} {
        set path [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) pointer.txt]
    } else {
        puts stderr "usage: tclsh tcl/pointer.tcl ?file?"
        exit 2
    }
    if {[catch {pointer::check $path} result]} {
        puts stderr "pointer: $result"
        exit 1
    }
    puts "strobes_ok = [dict get $result strobes_ok]"
    puts [format "spacing_min_ps = %.2f" [dict get $result spacing_min_ps]]
    puts [format "spacing_max_ps = %.2f" [dict get $result spacing_max_ps]]
    puts [format "clock_period_ps = %.1f" [dict get $result period_ps]]
    puts [format "strobe_delay_ps = %.1f" [dict get $result strobe_delay_ps]]
    puts [format "stop_latency_ps = %.1f" [dict get $result stop_latency_ps]]
    set index 1
    foreach position [dict get $result positions] stop [dict get $result stops] {
        puts "stop_position_$index = $position"
        puts [format "run_fall_after_edge_ps_$index = %.1f" [dict get $stop offset_ps]]
        puts "strobes_after_stop_$index = [dict get $stop after]"
        puts "last_launch_edge_$index = [dict get $stop edge]"
        puts [format "last_rise_after_stop_ps_$index = %.1f" [dict get $stop rise_ps]]
        puts [format "last_fall_after_stop_ps_$index = %.1f" [dict get $stop fall_ps]]
        incr index
    }
}
