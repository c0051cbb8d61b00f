# writes the synthetic supply order bench outputs into tests/cases or a given folder: tclsh tests/cases/supply_order_cases.tcl ?folder?
#
# Both supplies ramp linearly over 2 us to 1.2 and 3.3 V. The read side draws 400 uA in proportion to
# vddhv, and a rectangular spike on top of it when the outputs leave their safe state. With vddhv
# first the precharge and the signal gate come on once vdd reaches 0.8 V, at 6.333 us, with a spike
# of 250 uA for 30 ns, so the worst 50 ns mean is 1.375 times the quiescent current and the peak
# 1.625 times.

namespace eval supply_cases {
    variable final_vdd 1.2
    variable final_hv 3.3
    variable ramp 2e-6
    variable end 10e-6
    variable starts {hv_first {0.2e-6 5e-6} lv_first {5e-6 0.2e-6} together {0.2e-6 0.2e-6}}
    # order: release level, spike start (empty at release), spike height, spike length
    variable spikes {hv_first {0.8 {} 250e-6 30e-9} lv_first {0.8 7.5e-6 100e-6 30e-9} together {0.8 {} 200e-6 30e-9}}
}

proc supply_cases::ramp {time start final} {
    variable ramp
    expr {$final * min(1.0, max(0.0, ($time - $start) / $ramp))}
}

# one trace; options override the order's defaults:
#   release V, spike_at s, spike A, spike_length s, quiescent A,
#   select_low INDEX (a select held low while vdd is absent), stuck 1 (outputs never follow),
#   swapped 1 (the test gate comes on in place of the signal gate)
proc supply_cases::trace {order {options {}}} {
    variable final_vdd
    variable final_hv
    variable ramp
    variable end
    variable starts
    variable spikes
    lassign [dict get $starts $order] hv_start lv_start
    lassign [dict get $spikes $order] release spike_at spike spike_length
    set settings [dict merge [dict create release $release spike_at $spike_at spike $spike \
        spike_length $spike_length quiescent 400e-6 select_low -1 stuck 0 swapped 0] $options]
    dict with settings {}

    # vdd reaches the release level here, unless vdd is up before vddhv
    set release_time [expr {$lv_start + $ramp * $release / $final_vdd}]
    if {$spike_at eq {}} { set spike_at $release_time }
    set spike_end [expr {$spike_at + $spike_length}]

    # 100 ns grid, 5 ns around the release and the spike, both spike edges twice
    set times {}
    for {set step 0} {$step <= 100} {incr step} {
        lappend times [expr {$step * 100e-9}]
    }
    foreach centre [list $release_time $spike_at] {
        for {set step -20} {$step <= 40} {incr step} {
            set time [expr {$centre + $step * 5e-9}]
            if {$time > 0 && $time < $end} { lappend times $time }
        }
    }
    set times [lsort -real -unique $times]

    set rows {}
    foreach time $times {
        set edges [list $time]
        if {abs($time - $spike_at) < 1e-15 || abs($time - $spike_end) < 1e-15} {
            set edges [list $time $time]
        }
        set index 0
        foreach time $edges {
            set vdd [ramp $time $lv_start $final_vdd]
            set hv [ramp $time $hv_start $final_hv]
            set drawn [expr {$quiescent * $hv / $final_hv}]
            set inside [expr {$time > $spike_at && $time < $spike_end}]
            if {[llength $edges] == 2} {
                set inside [expr {($time == $spike_at && $index == 1) || ($time == $spike_end && $index == 0)}]
            }
            if {$inside} { set drawn [expr {$drawn + $spike}] }
            set follows [expr {!$stuck && $vdd >= $release - 1e-9}]
            set preb [expr {$follows ? 0.0 : $hv}]
            set signal [expr {$follows && !$swapped ? $hv : 0.0}]
            set test [expr {$follows && $swapped ? $hv : 0.0}]
            set row [list $time $vdd $hv [expr {-$drawn}] $preb $signal $test]
            for {set i 0} {$i < 16} {incr i} {
                lappend row [expr {$i == $select_low && $vdd < 0.3 ? 0.0 : $hv}]
            }
            lappend rows $row
            incr index
        }
    }

    set header {time v(vdd) v(vddhv) i(vhv) v(preb) v(xmux.gsig) v(xmux.gtst)}
    for {set i 0} {$i < 16} {incr i} {
        lappend header v(rselb$i)
    }
    set lines [list $header]
    foreach row $rows {
        set line {}
        foreach value $row {
            lappend line [format %.6e $value]
        }
        lappend lines [join $line]
    }
    return [join $lines \n]
}

proc supply_cases::write {folder case order text} {
    set directory [file join $folder supply_$case]
    file mkdir $directory
    set handle [open [file join $directory supply_$order.txt] w]
    puts $handle $text
    close $handle
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set folder [file dirname [info script]]
    if {$argc > 0} {
        set folder [lindex $argv 0]
    }

    foreach order {hv_first lv_first together} {
        supply_cases::write $folder good $order [supply_cases::trace $order]
    }

    # one preb entry of the together trace loses its exponent digit
    foreach order {hv_first lv_first} {
        supply_cases::write $folder garbled $order [supply_cases::trace $order]
    }
    set lines [split [supply_cases::trace together] \n]
    set row [lindex $lines 40]
    lset row 4 [string map {e+00 e+0x} [lindex $row 4]]
    supply_cases::write $folder garbled together [join [lreplace $lines 40 40 [join $row]] \n]

    # no together trace, removing one left from an earlier run
    foreach order {hv_first lv_first} {
        supply_cases::write $folder missing $order [supply_cases::trace $order]
    }
    file delete [file join $folder supply_missing supply_together.txt]
}
