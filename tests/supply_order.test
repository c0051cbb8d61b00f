package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tcl supply_order.tcl]
source $script
source [file join $root tests cases supply_order_cases.tcl]

proc run_case {name} {
    set folder [file join $::root tests cases supply_$name]
    set result [exec env SIGNOFF_DIR=$folder tclsh $::script]
    set figures {}
    foreach line [split $result \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} { dict set figures $key $value }
    }
    return $figures
}

# the three orders in a scratch folder, with options for some of them
proc variant {changes} {
    set folder [makeDirectory supply_variant]
    foreach order {hv_first lv_first together} {
        set options {}
        if {[dict exists $changes $order]} { set options [dict get $changes $order] }
        set handle [open [file join $folder supply_$order.txt] w]
        puts $handle [supply_cases::trace $order $options]
        close $handle
    }
    return [supply_order::check $folder]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

test supply-good "every order holds and follows; 50 ns mean 1.375, peak 1.625, release at 0.8 V" -body {
    set figures [run_case good]
    list [dict get $figures orders_ok] [near [dict get $figures ihv_ratio] 1.375 0.005] \
        [near [dict get $figures ihv_peak_ratio] 1.625 0.005] [near [dict get $figures release_vdd_v] 0.8 0.005]
} -result {3 1 1 1}

test supply-high-spike "a spike twice as high shows as 1.75" -body {
    set figures [variant {hv_first {spike 500e-6}}]
    list [dict get $figures orders_ok] [near [dict get $figures ihv_ratio] 1.75 0.005]
} -result {3 1}

test supply-worst-together "the worst order is taken when it comes last" -body {
    set figures [variant {together {spike_at 8e-6 spike 400e-6 spike_length 40e-9}}]
    near [dict get $figures ihv_ratio] 1.8 0.005
} -result 1

test supply-worst-first "and when it comes first" -body {
    set figures [variant {hv_first {spike 400e-6 spike_length 40e-9} together {spike_at 8e-6 spike 100e-6}}]
    near [dict get $figures ihv_ratio] 1.8 0.005
} -result 1

test supply-early "precharge and signal gate on at 0.5 V of vdd fail that order" -body {
    set figures [variant {hv_first {release 0.5}}]
    list [dict get $figures orders_ok] [near [dict get $figures release_vdd_v] 0.5 0.005]
} -result {2 1}

test supply-select "a select low while vdd is absent fails that order" -body {
    dict get [variant {together {select_low 5}}] orders_ok
} -result 2

test supply-stuck "outputs that never leave their safe state fail" -body {
    dict get [variant {lv_first {stuck 1}}] orders_ok
} -result 2

test supply-swapped "the test gate on in place of the signal gate fails" -body {
    dict get [variant {hv_first {swapped 1}}] orders_ok
} -result 2

test supply-dead "a read side that never draws current is refused" -body {
    variant {lv_first {quiescent 1e-7 spike 0}}
} -returnCodes error -match glob -result {*never started*}

test supply-garbled "a non-numeric entry fails" -body {
    run_case garbled
} -returnCodes error -match glob -result {*not a number*}

test supply-missing "a missing trace fails" -body {
    run_case missing
} -returnCodes error -match glob -result {*supply_together.txt*}

test supply-column "a trace without the test gate fails" -body {
    set path [makeFile [string map {v(xmux.gtst) v(other)} [supply_cases::trace together]] supply_column.txt]
    supply_order::load $path
} -returnCodes error -match glob -result {*no column v(xmux.gtst)*}

cleanupTests
