package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow lwb_sequencer.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

test flow-drc-clean "an empty router report is no violation" -body {
    flow::route_violations [case flow_drc_clean.rpt]
} -result 0

test flow-drc-count "every violation block counts once" -body {
    flow::route_violations [case flow_drc_three.rpt]
} -result 3

test flow-drc-garbled "a cut box line fails" -body {
    flow::route_violations [case flow_drc_garbled.rpt]
} -returnCodes error -match glob -result {*unparsed line*}

test flow-drc-missing "a missing router report fails" -body {
    flow::route_violations [case flow_drc_absent.rpt]
} -returnCodes error -match glob -result {*flow_drc_absent.rpt is missing}

test flow-slack-values "setup and hold keep their values and signs" -body {
    flow::worst_slacks [case flow_timing_setup_worse.log]
} -result {setup -0.3671 hold 0.1256}

test flow-slack-setup-worse "a corner takes its setup slack when that is lower" -body {
    flow::corner_slack [flow::worst_slacks [case flow_timing_setup_worse.log]]
} -result -0.3671

test flow-slack-hold-worse "a corner takes its hold slack when that is lower" -body {
    flow::corner_slack [flow::worst_slacks [case flow_timing_hold_worse.log]]
} -result 0.1655

test flow-slack-unclocked "a corner with no timed path fails" -body {
    flow::worst_slacks [case flow_timing_unclocked.log]
} -returnCodes error -match glob -result {*setup slack is not a number: INF}

test flow-slack-no-hold "a log without the hold line fails" -body {
    flow::worst_slacks [case flow_timing_no_hold.log]
} -returnCodes error -match glob -result {*no hold slack}

test flow-slack-twice "a log with two setup lines fails" -body {
    flow::worst_slacks [case flow_timing_twice.log]
} -returnCodes error -match glob -result {*setup slack reported twice}

test flow-slack-missing "a missing timing log fails" -body {
    flow::worst_slacks [case flow_timing_absent.log]
} -returnCodes error -match glob -result {*flow_timing_absent.log is missing}

test flow-constrained-clocks "the forwarded clock ports alone may lack an output delay" -body {
    flow::check_constrained [case flow_timing_setup_worse.log]
} -result {}

test flow-constrained-port "any other unconstrained port fails" -body {
    flow::check_constrained [case flow_timing_unconstrained.log]
} -returnCodes error -match glob -result {*unconstrained endpoints: raddr\[0\]}

test flow-electrical-clean "a corner without violators counts none" -body {
    flow::electrical_violations [case flow_timing_setup_worse.log]
} -result 0

test flow-electrical-sum "slew, fanout and capacitance violators add up" -body {
    flow::electrical_violations [case flow_timing_hold_worse.log]
} -result 3

test flow-electrical-missing "a log without the fanout count fails" -body {
    flow::electrical_violations [case flow_timing_no_fanout.log]
} -returnCodes error -match glob -result {*no fanout violation count}

test flow-cells "fill cells are left out of the count" -body {
    flow::cell_usage [case flow_report.log]
} -result {cells 544 area_um2 7582}

test flow-cells-no-area "a report without the design area fails" -body {
    flow::cell_usage [case flow_report_no_area.log]
} -returnCodes error -match glob -result {*no design area}

cleanupTests
