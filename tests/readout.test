package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tcl readout.tcl]
source $script
set good [readout::load [file join $root tests cases readout_good readout.txt]]

# a copy of the good trace, or of data, with change applied to one column over [from, to]
proc edit {from to name change {data {}}} {
    if {$data eq {}} { set data $::good }
    set column [readout::column $data $name]
    set rows {}
    foreach row [dict get $data rows] {
        set time [lindex $row 0]
        if {$time >= $from - 1e-15 && $time <= $to + 1e-15} {
            lset row $column [apply [list value $change] [lindex $row $column]]
        }
        lappend rows $row
    }
    dict set data rows $rows
    return $data
}

proc slot {k into} { return [expr {10e-9 + $k*50e-9 + $into*1e-9}] }

proc figure {data name} { return [dict get [readout::check $data] $name] }

test readout-good "alternating reads all pass" -body {
    figure $::good cells_ok
} -result 16

test readout-offsets "offsets are read minus stored, smallest and largest" -body {
    set figures [readout::check $::good]
    list [format %.1f [dict get $figures offset_mv_min]] [format %.1f [dict get $figures offset_mv_max]]
} -result {1185.0 1200.0}

test readout-offsets-order "a raised even cell moves the largest offset" -body {
    set data [edit [slot 4 20] [slot 4 49.9] v(out) {expr {$value + 0.01}}]
    format %.1f [figure $data offset_mv_max]
} -result 1210.0

test readout-offsets-order-low "a lowered odd cell moves the smallest offset" -body {
    set data [edit [slot 7 20] [slot 7 49.9] v(out) {expr {$value - 0.01}}]
    format %.1f [figure $data offset_mv_min]
} -result 1175.0

test readout-level-low "a cell 60 mV under its line fails alone" -body {
    figure [edit [slot 5 20] [slot 5 49.9] v(out) {expr {$value - 0.06}}] cells_ok
} -result 15

test readout-level-high "a cell 60 mV over its line fails alone" -body {
    figure [edit [slot 6 20] [slot 6 49.9] v(out) {expr {$value + 0.06}}] cells_ok
} -result 15

test readout-level-inside "a cell 40 mV off its line passes" -body {
    figure [edit [slot 5 20] [slot 5 49.9] v(out) {expr {$value - 0.04}}] cells_ok
} -result 16

test readout-wrong-address "a low cell reading the high level fails" -body {
    figure [edit [slot 4 20] [slot 4 49.9] v(out) {expr {$value + 0.235}}] cells_ok
} -result 15

test readout-median "one high cell read 200 mV low fails alone and leaves the step" -body {
    set figures [readout::check [edit [slot 3 20] [slot 3 49.9] v(out) {expr {$value - 0.2}}]]
    list [dict get $figures cells_ok] [format %.1f [dict get $figures step_mv]]
} -result {15 235.0}

test readout-residuals "a raised cell and a lowered cell set the largest and smallest residual" -body {
    set data [edit [slot 4 20] [slot 4 49.9] v(out) {expr {$value + 0.01}}]
    set data [edit [slot 7 20] [slot 7 49.9] v(out) {expr {$value - 0.02}} $data]
    set figures [readout::check $data]
    list [format %.1f [dict get $figures residual_mv_min]] [format %.1f [dict get $figures residual_mv_max]]
} -result {-20.0 10.0}

test readout-step-high "odd cells 30 mV high give a 265 mV step and fail every cell" -body {
    set data $::good
    set column [readout::column $data v(out)]
    set rows {}
    foreach row [dict get $data rows] {
        set time [lindex $row 0]
        for {set k 1} {$k < 16} {incr k 2} {
            if {$time >= [slot $k 20] - 1e-15 && $time <= [slot $k 49.9] + 1e-15} {
                lset row $column [expr {[lindex $row $column] + 0.03}]
            }
        }
        lappend rows $row
    }
    dict set data rows $rows
    figure $data cells_ok
} -result 0

test readout-one-level "cells holding one written level fail" -body {
    set data $::good
    for {set k 0} {$k < 16} {incr k} {
        set column [readout::column $data v(xarr.x$k.store)]
        set rows {}
        foreach row [dict get $data rows] {
            lset row $column 0.8
            lappend rows $row
        }
        dict set data rows $rows
    }
    readout::check $data
} -returnCodes error -match glob -result {*two written levels*}

test readout-unsettled "2 mV of drift over the last 5 ns fails the cell" -body {
    figure [edit [slot 7 46] [slot 7 49.9] v(out) {expr {$value + 0.002}}] cells_ok
} -result 15

test readout-two-selects "a second select low fails the slot" -body {
    figure [edit [slot 4 15] [slot 4 49.9] v(rselb3) {expr 0.0}] cells_ok
} -result 15

test readout-select-early "a select low while ren is low fails the slot" -body {
    figure [edit [slot 9 4] [slot 9 7] v(rselb9) {expr 0.0}] cells_ok
} -result 15

test readout-no-select "the addressed select left high fails the slot" -body {
    figure [edit [slot 12 15] [slot 12 49.9] v(rselb12) {expr 3.3}] cells_ok
} -result 15

test readout-short "a trace ending before the last slot fails" -body {
    set data $::good
    dict set data rows [lrange [dict get $data rows] 0 100]
    readout::check $data
} -returnCodes error -match glob -result {*before the last slot*}

test readout-garbled "a non-numeric entry fails" -setup {
    set fh [open [file join $::root tests cases readout_good readout.txt] r]
    set lines [split [read $fh] \n]
    close $fh
    lset lines 40 [string map {e-01 e-0y} [lindex $lines 40]]
    set path [makeFile [join $lines \n] garbled.txt]
} -body {
    readout::load $path
} -cleanup {
    removeFile garbled.txt
} -returnCodes error -match glob -result {*not a number*}

# the good trace with its storage-node columns renamed by map
proc renamed {map name} {
    set fh [open [file join $::root tests cases readout_good readout.txt] r]
    set lines [split [read $fh] \n]
    close $fh
    lset lines 0 [string map $map [lindex $lines 0]]
    return [makeFile [join $lines \n] $name]
}

test readout-extracted "storage nodes named as in the extracted array pass" -setup {
    set path [renamed {.store) _store)} extracted.txt]
} -body {
    dict get [readout::check [readout::load $path]] cells_ok
} -cleanup {
    removeFile extracted.txt
} -result 16

test readout-no-store "a storage node under neither name fails" -setup {
    set path [renamed {v(xarr.x7.store) v(xarr.x7.node)} nostore.txt]
} -body {
    readout::load $path
} -cleanup {
    removeFile nostore.txt
} -returnCodes error -match glob -result {*no column v(xarr.x7.store)*}

test readout-missing "a missing run folder fails with a non-zero exit" -body {
    exec env SIGNOFF_DIR=[file join $::root tests cases readout_absent] tclsh $::script
} -returnCodes error -match glob -result {*readout.txt*}

cleanupTests
