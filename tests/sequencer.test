package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl sequencer.tcl]

proc case_log {name} {
    set fh [open [file join $::root tests cases sequencer_$name.log] r]
    set log [read $fh]
    close $fh
    return $log
}

proc run_with_model {name} {
    set dir [file join $::root build tests sequencer_$name]
    file delete -force $dir
    set ::env(SIGNOFF_DIR) $dir
    sequencer::main [file join tests cases sequencer_$name.sv]
}

test sequencer-failures "the failure count is read, not the check count" -body {
    list [sequencer::figure [case_log bench] failures] [sequencer::figure [case_log bench] checks]
} -result {3 2178}

test sequencer-unknown "the unknown output count is read from the reset log" -body {
    sequencer::figure [case_log reset] unknown_outputs
} -result 21

test sequencer-crashed "a log without the count fails" -body {
    sequencer::figure [case_log crashed] failures
} -returnCodes error -match glob -result {no failures line*}

test sequencer-garbled "a count that is not an integer fails" -body {
    sequencer::figure [case_log garbled] failures
} -returnCodes error -match glob -result {*not a count: 3x}

test sequencer-negative "a negative count fails" -body {
    sequencer::figure [case_log negative] failures
} -returnCodes error -match glob -result {*not a count: -1}

test sequencer-twice "a count printed twice fails" -body {
    sequencer::figure [case_log twice] failures
} -returnCodes error -match glob -result {failures printed 2 times}

test sequencer-no-model "a missing model fails" -body {
    run_with_model absent
} -returnCodes error -match glob -result {*sequencer_absent.sv is missing}

test sequencer-broken-model "a model that does not compile fails" -body {
    run_with_model broken_model
} -returnCodes error -match glob -result {sequencer_bench does not compile*}

test sequencer-fatal-model "a model that stops the simulation fails" -body {
    run_with_model fatal_model
} -returnCodes error -match glob -result {sequencer_bench did not run*}

cleanupTests
