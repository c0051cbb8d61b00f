package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tcl startup.tcl]
source $script

proc run_case {name} {
    set env_dir [file join $::root tests cases startup_$name]
    set result [exec env SIGNOFF_DIR=$env_dir tclsh $::script]
    set figures {}
    foreach line [split $result \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} { dict set figures $key $value }
    }
    return $figures
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

test startup-good "fast ramp settles 0.8 us after 90%, slow ramp 0.3 us" -body {
    set figures [run_case good]
    list [near [dict get $figures settle_fast_us] 0.8 0.02] \
        [near [dict get $figures settle_slow_us] 0.3 0.02] \
        [near [dict get $figures settle_us] 0.8 0.02]
} -result {1 1 1}

test startup-tracking "vbp still following the slow ramp counts as settled" -body {
    set figures [run_case good]
    near [dict get $figures settle_slow_us] 0.3 0.02
} -result 1

test startup-worst-slow "the slower of the two ramps is reported" -body {
    set figures [run_case slow_worse]
    list [near [dict get $figures settle_us] 1.2 0.02] [near [dict get $figures settle_fast_us] 0.8 0.02]
} -result {1 1}

test startup-dead "a bias stuck off never settles and reports the whole run" -body {
    set figures [run_case dead]
    list [near [dict get $figures settle_fast_us] 5.02 0.02] [expr {[dict get $figures settle_us] > 2}]
} -result {1 1}

test startup-garbled "a non-numeric entry fails" -body {
    run_case garbled
} -returnCodes error -match glob -result {*not a number*}

test startup-missing "a missing trace fails" -body {
    run_case missing
} -returnCodes error -match glob -result {*startup_slow.txt*}

test startup-dead-reference "a reference without current is refused" -body {
    startup::reference {{3.3 0.001 3.3 1e-12 1e-12} {3.2 0.001 3.2 1e-12 1e-12}}
} -returnCodes error -match glob -result {*not conducting*}

test startup-short-run "a trace ending soon after 90% is refused" -body {
    set reference [startup::reference {{2.6 0.8 1.65 1e-5 1e-5} {3.4 0.8 2.45 1e-5 1e-5}}]
    startup::settle $reference {{0 0 0 0 0 0} {1e-7 3.3 0.8 2.35 1e-5 1e-5} {1e-6 3.3 0.8 2.35 1e-5 1e-5}}
} -returnCodes error -match glob -result {*too soon*}

cleanupTests
