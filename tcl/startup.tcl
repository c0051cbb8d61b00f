#!/usr/bin/env tclsh
# bias start-up check: time from the supply reaching 90% until vbn, vbp and both core branch
# currents stay within 1% of the conducting state solved at the same supply value

namespace eval startup {
    variable tolerance 0.01
    variable least_current 1e-6
    variable least_run 3e-6
}

# wrdata table: a header of names, then rows of numbers with a fixed column count
proc startup::load {path columns} {
    set fh [open $path r]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    if {[llength [lindex $lines 0]] != $columns} { error "$path: expected $columns columns" }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set row [string trim $line]
        if {[llength $row] != $columns} { error "$path: short row: $line" }
        foreach value $row {
            if {![string is double -strict $value]} { error "$path: not a number: $value" }
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} { error "$path: no data" }
    return $rows
}

# reference rows: supply vbn vbp current1 current2, returned sorted by supply
proc startup::reference {rows} {
    variable least_current
    set rows [lsort -real -index 0 $rows]
    foreach row $rows {
        lassign $row supply vbn vbp current1 current2
        if {$current1 < $least_current || $current2 < $least_current} {
            error "reference is not conducting at [format %.3f $supply] V"
        }
    }
    return $rows
}

proc startup::interpolate {reference supply} {
    set low [lindex $reference 0]
    set high [lindex $reference end]
    if {$supply < [lindex $low 0] - 1e-3 || $supply > [lindex $high 0] + 1e-3} {
        error "supply [format %.4f $supply] V lies outside the reference"
    }
    set previous $low
    foreach row $reference {
        if {[lindex $row 0] >= $supply} {
            set s0 [lindex $previous 0]
            set s1 [lindex $row 0]
            if {$s1 == $s0} { return [lrange $row 1 end] }
            set fraction [expr {($supply - $s0) / ($s1 - $s0)}]
            set out {}
            foreach v0 [lrange $previous 1 end] v1 [lrange $row 1 end] {
                lappend out [expr {$v0 + ($v1 - $v0) * $fraction}]
            }
            return $out
        }
        set previous $row
    }
    return [lrange $high 1 end]
}

# trace rows: time supply vbn vbp current1 current2. Returns seconds after the 90% point; a
# trace still out of tolerance at its end returns its whole length after that point.
proc startup::settle {reference trace} {
    variable tolerance
    variable least_run
    set final [lindex $trace end 1]
    set t90 {}
    set previous {}
    foreach row $trace {
        lassign $row time supply
        if {$supply >= 0.9 * $final} {
            if {$previous eq {}} {
                set t90 $time
            } else {
                lassign $previous t0 s0
                set t90 [expr {$t0 + ($time - $t0) * (0.9 * $final - $s0) / ($supply - $s0)}]
            }
            break
        }
        set previous $row
    }
    if {$t90 eq {}} { error "supply never reaches 90%" }
    set end [lindex $trace end 0]
    if {$end - $t90 < $least_run} { error "trace ends too soon after the 90% point" }

    set settled $t90
    set bad_at_end 0
    foreach row $trace {
        set time [lindex $row 0]
        if {$time < $t90} continue
        set bad 0
        foreach value [lrange $row 2 end] target [interpolate $reference [lindex $row 1]] {
            if {abs($value - $target) > $tolerance * abs($target)} { set bad 1 }
        }
        if {$bad} {
            set bad_at_end 1
        } elseif {$bad_at_end} {
            set settled $time
            set bad_at_end 0
        }
    }
    if {$bad_at_end} { return [expr {$end - $t90}] }
    return [expr {$settled - $t90}]
}

proc startup::main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not set" }
    set dir $::env(SIGNOFF_DIR)
    set reference [reference [load [file join $dir startup_ref.txt] 5]]
    set fast [settle $reference [load [file join $dir startup_fast.txt] 6]]
    set slow [settle $reference [load [file join $dir startup_slow.txt] 6]]
    puts [format "settle_fast_us = %.4f" [expr {$fast * 1e6}]]
    puts [format "settle_slow_us = %.4f" [expr {$slow * 1e6}]]
    puts [format "settle_us = %.4f" [expr {max($fast, $slow) * 1e6}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch startup::main message]} {
        puts stderr "startup check: $message"
        exit 1
    }
}
