#!/usr/bin/env tclsh
# supply order check: the read selects, the precharge and both mux gates stay off while vdd is
# absent, every output obeys its idle input once both supplies are up, and the vddhv current stays
# near its quiescent value on the way

source [file join [file dirname [info script]] waves.tcl]

namespace eval supply_order {
    variable orders {hv_first lv_first together}
    variable cells 16
    # vdd below this counts as absent
    variable vdd_absent 0.6
    # an hv gate this far past its source is taken as on
    variable on_margin 0.4
    # a switching edge is carried by the rail's decoupling, so the current is judged over one read slot
    variable window 50e-9
    variable quiet_span 500e-9
    variable least_current 10e-6
}

# the bench's waves of one order
proc supply_order::load {path} {
    variable cells
    set data [waves::load $path]
    set needed [list time v(vdd) v(vddhv) i(vhv) v(preb) v(xmux.gsig) v(xmux.gtst)]
    for {set i 0} {$i < $cells} {incr i} {
        lappend needed v(rselb$i)
    }
    waves::require $path $data $needed
    return $data
}

# state checks of one order: 1 when every rule holds, and the lowest vdd at which the precharge
# or the signal gate came on
proc supply_order::states {data} {
    variable cells
    variable vdd_absent
    variable on_margin
    set columns [dict get $data columns]
    set vdd [dict get $columns v(vdd)]
    set supply [dict get $columns v(vddhv)]
    set preb [dict get $columns v(preb)]
    set signal [dict get $columns v(xmux.gsig)]
    set test [dict get $columns v(xmux.gtst)]
    set selects {}
    for {set i 0} {$i < $cells} {incr i} {
        lappend selects [dict get $columns v(rselb$i)]
    }

    set ok 1
    set release {}
    foreach row [dict get $data rows] {
        set hv [lindex $row $supply]
        set lv [lindex $row $vdd]

        # ren and test are low throughout
        foreach column $selects {
            if {$hv - [lindex $row $column] > $on_margin} { set ok 0 }
        }
        if {[lindex $row $test] > $on_margin} { set ok 0 }

        # pre is high throughout, so precharge and signal gate may follow only once vdd is up
        set precharge [expr {$hv - [lindex $row $preb] > $on_margin}]
        set gate [expr {[lindex $row $signal] > $on_margin}]
        if {$precharge || $gate} {
            if {$lv < $vdd_absent} { set ok 0 }
            if {$release eq {} || $lv < $release} { set release $lv }
        }
    }

    # the last row, both supplies up: precharge on, signal gate on
    set row [lindex [dict get $data rows] end]
    set hv [lindex $row $supply]
    if {[lindex $row $preb] > 0.1 * $hv} { set ok 0 }
    if {[lindex $row $signal] < 0.9 * $hv} { set ok 0 }
    if {$release eq {}} { set release 0 }
    return [list $ok $release]
}

# vddhv current: quiescent over the last span, and the highest mean over any one window, both
# against the instantaneous peak. Returns {window_ratio peak_ratio quiescent}.
proc supply_order::current {data} {
    variable window
    variable quiet_span
    variable least_current
    set columns [dict get $data columns]
    set current [dict get $columns i(vhv)]
    set rows [dict get $data rows]
    set end [lindex $rows end 0]
    if {$end - [lindex $rows 0 0] < $quiet_span + $window} { error "trace too short to judge the current" }

    # running integral of the drawn current, trapezoidal
    set times {}
    set integral {}
    set total 0.0
    set peak 0.0
    set previous {}
    foreach row $rows {
        set time [lindex $row 0]
        set drawn [expr {-[lindex $row $current]}]
        if {$drawn > $peak} { set peak $drawn }
        if {$previous ne {}} {
            lassign $previous t0 d0
            set total [expr {$total + 0.5 * ($drawn + $d0) * ($time - $t0)}]
        }
        lappend times $time
        lappend integral $total
        set previous [list $time $drawn]
    }

    set quiescent [expr {([lindex $integral end] - [integral_at $times $integral [expr {$end - $quiet_span}]]) / $quiet_span}]
    if {$quiescent < $least_current} {
        error "quiescent current [format %.3g $quiescent] A: the read side never started"
    }

    set worst 0.0
    set start [expr {[lindex $times 0] + $window}]
    foreach time $times area $integral {
        if {$time < $start} continue
        set mean [expr {($area - [integral_at $times $integral [expr {$time - $window}]]) / $window}]
        if {$mean > $worst} { set worst $mean }
    }
    return [list [expr {$worst / $quiescent}] [expr {$peak / $quiescent}] $quiescent]
}

proc supply_order::integral_at {times integral t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t <= [lindex $times 0]} { return [lindex $integral 0] }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set a0 [lindex $integral $low]
    set a1 [lindex $integral $high]
    if {$t1 == $t0} { return $a1 }
    return [expr {$a0 + ($a1 - $a0) * ($t - $t0) / ($t1 - $t0)}]
}

proc supply_order::check {folder} {
    variable orders
    set good 0
    set ratio 0.0
    set peak 0.0
    set release {}
    foreach order $orders {
        set data [load [file join $folder supply_$order.txt]]
        lassign [states $data] ok level
        incr good $ok
        if {$release eq {} || $level < $release} { set release $level }
        lassign [current $data] window_ratio peak_ratio
        if {$window_ratio > $ratio} { set ratio $window_ratio }
        if {$peak_ratio > $peak} { set peak $peak_ratio }
    }
    return [dict create orders_ok $good ihv_ratio $ratio ihv_peak_ratio $peak release_vdd_v $release]
}

proc supply_order::main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not set" }
    set figures [check $::env(SIGNOFF_DIR)]
    puts "orders_ok = [dict get $figures orders_ok]"
    puts [format "ihv_ratio = %.3f" [dict get $figures ihv_ratio]]
    puts [format "ihv_peak_ratio = %.3f" [dict get $figures ihv_peak_ratio]]
    puts [format "release_vdd_v = %.3f" [dict get $figures release_vdd_v]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch supply_order::main message]} {
        puts stderr "supply order check: $message"
        exit 1
    }
}
