#!/usr/bin/env tclsh
# readout bench check: per-slot read value, settling, select pattern, and each cell against its written level

source [file join [file dirname [info script]] waves.tcl]

namespace eval readout {
    variable first_slot 10e-9
    variable slot 50e-9
    variable cells 16
    variable read_at 45e-9
    variable settle_window 5e-9
    variable settle_tolerance 1e-3
    variable step_min 0.200
    variable step_max 0.262
    variable pedestal_window 0.050
}

# the bench's waves, with the extracted array's storage nodes (x<i>_store) under their schematic names
proc readout::load {path} {
    variable cells
    set data [waves::load $path]
    set columns [dict get $data columns]
    set needed [list time v(vddhv) v(out)]
    for {set i 0} {$i < $cells} {incr i} {
        set extracted v(xarr.x${i}_store)
        if {![dict exists $columns v(xarr.x$i.store)] && [dict exists $columns $extracted]} {
            dict set columns v(xarr.x$i.store) [dict get $columns $extracted]
        }
        lappend needed v(rselb$i) v(xarr.x$i.store)
    }
    dict set data columns $columns
    waves::require $path $data $needed
    return $data
}

proc readout::column {data name} {
    return [dict get [dict get $data columns] $name]
}

# linear interpolation of one column at time t
proc readout::value_at {data name t} {
    set column [column $data $name]
    set previous {}
    foreach row [dict get $data rows] {
        set time [lindex $row 0]
        if {$time >= $t} {
            if {$previous eq {} || $time == [lindex $previous 0]} {
                return [lindex $row $column]
            }
            set t0 [lindex $previous 0]
            set v0 [lindex $previous $column]
            set v1 [lindex $row $column]
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($time - $t0)}]
        }
        set previous $row
    }
    error "no data at [format %.3g $t] s"
}

# rows with from <= time <= to
proc readout::window {data from to} {
    set out {}
    foreach row [dict get $data rows] {
        set time [lindex $row 0]
        if {$time >= $from && $time <= $to} { lappend out $row }
    }
    return $out
}

proc readout::check {data} {
    variable first_slot
    variable slot
    variable cells
    variable read_at
    variable settle_window
    variable settle_tolerance
    variable step_min
    variable step_max
    variable pedestal_window

    set end [lindex [dict get $data rows] end 0]
    set last_slot_end [expr {$first_slot + $cells * $slot}]
    if {$end < $last_slot_end - 1e-12} {
        error "trace ends at [format %.4g $end] s, before the last slot"
    }
    set out [column $data v(out)]
    set supply [value_at $data v(vddhv) 0]

    set reads {}
    set good {}
    set offsets {}
    for {set k 0} {$k < $cells} {incr k} {
        set start [expr {$first_slot + $k * $slot}]
        set read [value_at $data v(out) [expr {$start + $read_at}]]
        lappend reads $read
        lappend offsets [expr {1000.0 * ($read - [value_at $data v(xarr.x$k.store) 0])}]

        # settled over the last part of the slot
        set rows [window $data [expr {$start + $read_at}] [expr {$start + $read_at + $settle_window}]]
        if {[llength $rows] < 2} { error "slot $k: too few points to judge settling" }
        set ok 1
        foreach row $rows {
            if {abs([lindex $row $out] - $read) > $settle_tolerance} { set ok 0 }
        }

        # no select while ren is low, then only the addressed one
        set idle [window $data [expr {$start + 4e-9}] [expr {$start + 8e-9}]]
        set active [window $data [expr {$start + 15e-9}] [expr {$start + $slot}]]
        if {[llength $idle] < 1 || [llength $active] < 2} { error "slot $k: too few points to judge selects" }
        for {set i 0} {$i < $cells} {incr i} {
            set column [column $data v(rselb$i)]
            foreach row $idle {
                if {[lindex $row $column] < 0.9 * $supply} { set ok 0 }
            }
            foreach row $active {
                set level [lindex $row $column]
                if {$i == $k && $level > 0.1 * $supply} { set ok 0 }
                if {$i != $k && $level < 0.9 * $supply} { set ok 0 }
            }
        }
        lappend good $ok
    }

    # gain from the medians of the two written levels, so that no single cell's pedestal decides it
    set written {}
    for {set k 0} {$k < $cells} {incr k} {
        lappend written [value_at $data v(xarr.x$k.store) 0]
    }
    set sorted [lsort -real $written]
    set low [lindex $sorted 0]
    set high [lindex $sorted end]
    if {$high - $low < 0.1} { error "the cells do not hold two written levels" }
    set low_reads {}
    set high_reads {}
    foreach read $reads level $written {
        if {$level < ($low + $high) / 2} { lappend low_reads $read } else { lappend high_reads $read }
    }
    set low_read [median $low_reads]
    set high_read [median $high_reads]
    set step [expr {$high_read - $low_read}]
    set step_ok [expr {$step >= $step_min && $step <= $step_max}]

    # each cell against the line through the medians at its own written level
    # the 50 mV window is the pedestal spread that the adc range leaves room for. A wrong address
    # lands 200 to 262 mV off the line.
    set gain [expr {$step / ($high - $low)}]
    set count 0
    set residuals {}
    foreach ok $good read $reads level $written {
        set residual [expr {$read - $low_read - $gain * ($level - $low)}]
        lappend residuals [expr {1000.0 * $residual}]
        if {!$step_ok || abs($residual) > $pedestal_window} { set ok 0 }
        incr count $ok
    }

    set sorted [lsort -real $offsets]
    set spread [lsort -real $residuals]
    return [dict create cells_ok $count step_mv [expr {1000.0 * $step}] \
        offset_mv_min [lindex $sorted 0] offset_mv_max [lindex $sorted end] \
        residual_mv_min [lindex $spread 0] residual_mv_max [lindex $spread end]]
}

proc readout::median {values} {
    set sorted [lsort -real $values]
    set n [llength $sorted]
    if {$n == 0} { error "no values for a median" }
    set middle [expr {$n / 2}]
    if {$n % 2} { return [lindex $sorted $middle] }
    expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}
}

proc readout::main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not set" }
    set figures [check [load [file join $::env(SIGNOFF_DIR) readout.txt]]]
    puts "cells_ok = [dict get $figures cells_ok]"
    puts [format "offset_mv_min = %.3f" [dict get $figures offset_mv_min]]
    puts [format "offset_mv_max = %.3f" [dict get $figures offset_mv_max]]
    puts [format "step_mv = %.3f" [dict get $figures step_mv]]
    puts [format "residual_mv_min = %.3f" [dict get $figures residual_mv_min]]
    puts [format "residual_mv_max = %.3f" [dict get $figures residual_mv_max]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch readout::main message]} {
        puts stderr "readout check: $message"
        exit 1
    }
}
