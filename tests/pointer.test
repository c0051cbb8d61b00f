package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl pointer.tcl]

proc case {name} {
    file join $::root tests cases pointer_$name.txt
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test pointer-good "correct pattern passes every strobe" -body {
    set result [pointer::check [case good]]
    list [dict get $result strobes_ok] \
        [near [dict get $result spacing_min_ps] 1000 0.5] \
        [near [dict get $result spacing_max_ps] 1000 0.5] \
        [near [dict get $result period_ps] 2000 0.5] \
        [near [dict get $result strobe_delay_ps] 700 0.5] \
        [dict get $result positions]
} -result {16 1 1 1 1 {0 1}}

test pointer-stop-figures "two strobes rise after run falls, the last launched by the next edge" -body {
    set result [pointer::check [case good]]
    set stop [lindex [dict get $result stops] 0]
    list [near [dict get $result stop_latency_ps] 1700 0.5] \
        [near [dict get $stop offset_ps] 500 0.5] [dict get $stop after] [dict get $stop edge] \
        [near [dict get $stop rise_ps] 1200 0.5] [near [dict get $stop fall_ps] 3200 0.5]
} -result {1 1 2 1 1 1}

test pointer-stop-figures-fast "at a 1 ns clock the last strobe is still launched by the next edge" -body {
    set result [pointer::check [case fast_stop_inside]]
    set stop [lindex [dict get $result stops] 0]
    list [near [dict get $result stop_latency_ps] 1200 0.5] [dict get $stop after] [dict get $stop edge] \
        [near [dict get $stop rise_ps] 1190 0.5]
} -result {1 3 1 1}

test pointer-slow-first "the strobe delay is the longest, found early in the turn" -body {
    near [dict get [pointer::check [case slow_first]] strobe_delay_ps] 750 0.5
} -result 1

test pointer-slow-last "the strobe delay is the longest, found late in the turn" -body {
    near [dict get [pointer::check [case slow_last]] strobe_delay_ps] 750 0.5
} -result 1

test pointer-fast-good "a 1 ns clock gives 1 ns strobes 500 ps apart" -body {
    set result [pointer::check [case fast_good]]
    list [dict get $result strobes_ok] \
        [near [dict get $result spacing_min_ps] 500 0.5] \
        [near [dict get $result spacing_max_ps] 500 0.5] \
        [near [dict get $result period_ps] 1000 0.5] \
        [near [dict get $result strobe_delay_ps] 700 0.5] \
        [dict get $result positions]
} -result {16 1 1 1 1 {0 1}}

test pointer-clock-fast "strobes two clock periods wide fail" -body {
    dict get [pointer::check [case clock_fast]] strobes_ok
} -result 0

test pointer-stop-inside "last strobe 10 ps inside half a period plus the strobe delay passes" -body {
    dict get [pointer::check [case stop_inside]] strobes_ok
} -result 16

test pointer-stop-outside "last strobe 10 ps outside half a period plus the strobe delay fails" -body {
    dict get [pointer::check [case stop_outside]] strobes_ok
} -result 15

test pointer-fast-stop-inside "the stop allowance follows a 1 ns clock, inside" -body {
    dict get [pointer::check [case fast_stop_inside]] strobes_ok
} -result 16

test pointer-fast-stop-outside "the stop allowance follows a 1 ns clock, outside" -body {
    dict get [pointer::check [case fast_stop_outside]] strobes_ok
} -result 15

test pointer-clock-held "a clock that stops cannot give the period" -body {
    pointer::check [case clock_held]
} -returnCodes error -match glob -result "*not periodic*"

test pointer-no-clock "data without the clock fails" -setup {
    set path [makeFile {} pointer_no_clock.txt]
    set handle [open [case good] r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set handle [open $path w]
    foreach line $lines {
        puts $handle [lreplace $line 1 1]
    }
    close $handle
} -body {
    pointer::check $path
} -cleanup {
    removeFile pointer_no_clock.txt
} -returnCodes error -match glob -result "*no column clkp*"

test pointer-swapped "a swapped pair fails both strobes" -body {
    dict get [pointer::check [case swapped]] strobes_ok
} -result 14

test pointer-missing "a missing strobe fails it and every later one" -body {
    dict get [pointer::check [case missing]] strobes_ok
} -result 8

test pointer-position "a wrong stop position fails all" -body {
    dict get [pointer::check [case wrong_position]] strobes_ok
} -result 0

test pointer-after-stop "a strobe rising after the stop fails" -body {
    dict get [pointer::check [case after_stop]] strobes_ok
} -result 15

test pointer-early "early sampling instant gives the short then the long interval" -body {
    set result [pointer::check [case early]]
    list [dict get $result strobes_ok] \
        [near [dict get $result spacing_min_ps] 980 0.5] \
        [near [dict get $result spacing_max_ps] 1020 0.5]
} -result {16 1 1}

test pointer-late "late sampling instant gives the long then the short interval" -body {
    set result [pointer::check [case late]]
    list [dict get $result strobes_ok] \
        [near [dict get $result spacing_min_ps] 980 0.5] \
        [near [dict get $result spacing_max_ps] 1020 0.5]
} -result {16 1 1}

test pointer-one-phase "stops on one phase only cannot be judged" -body {
    pointer::check [case one_phase]
} -returnCodes error -match glob -result "*one phase*"

test pointer-no-file "a missing file fails" -body {
    pointer::check [case absent]
} -returnCodes error -match glob -result "cannot read*"

test pointer-garbled "a garbled value fails" -setup {
    set path [makeFile {} pointer_garbled.txt]
    set handle [open [case good] r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set row [lindex $lines 40]
    lset row 3 1.2.0
    lset lines 40 $row
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
} -body {
    pointer::check $path
} -cleanup {
    removeFile pointer_garbled.txt
} -returnCodes error -match glob -result "*holds*"

test pointer-truncated "a cut row fails" -setup {
    set path [makeFile {} pointer_truncated.txt]
    set handle [open [case good] r]
    set text [string trim [read $handle]]
    close $handle
    set handle [open $path w]
    puts $handle [string range $text 0 end-40]
    close $handle
} -body {
    pointer::check $path
} -cleanup {
    removeFile pointer_truncated.txt
} -returnCodes error -match glob -result "*wrong number of fields*"

test pointer-exit "the script exits non-zero without data" -body {
    set script [file join $::root tcl pointer.tcl]
    list [catch {exec tclsh $script [case absent] 2>@1}] [catch {exec tclsh $script [case good]} output] $output
} -match glob -result {1 0 {strobes_ok = 16*}}

cleanupTests
