package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl overrange.tcl]

proc case {name} {
    overrange::check [overrange::load [file join $::root tests cases overrange_$name.txt]]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# the move grows tenfold every 50 mV from 1 mV at 0.95 V, so 5 mV is reached at 0.98495 V
test overrange-good "log interpolation finds 0.98495 V, and 1 mV at the span top" -body {
    set figures [case good]
    list [near [dict get $figures abs_max_v] 0.98495 0.0001] [near [dict get $figures droop_top_mv] 1.0 1e-6]
} -result {1 1}

test overrange-high-worse "a falling high cell, in shuffled rows, counts by its size" -body {
    set figures [case high_worse]
    list [near [dict get $figures abs_max_v] 0.98495 0.0001] [near [dict get $figures droop_top_mv] 1.0 1e-6]
} -result {1 1}

test overrange-over "a sample that moves 5 mV inside the span fails" -body {
    case over
} -returnCodes error -match glob -result {*already at 0.95 V*}

test overrange-never "a sweep that never reaches the limit fails" -body {
    case never
} -returnCodes error -match glob -result {*no level*}

test overrange-no-top "a sweep that skips the span top fails" -body {
    case no_top
} -returnCodes error -match glob -result {*top of the span*}

test overrange-garbled "a non-numeric entry fails" -body {
    case garbled
} -returnCodes error -match glob -result {*not a number*}

test overrange-missing "a missing table fails" -body {
    case absent
} -returnCodes error -match glob -result {*overrange_absent.txt*}

cleanupTests
