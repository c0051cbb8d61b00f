#!/usr/bin/env tclsh
# input over-range check: the highest input level at which a held sample moves less than the droop
# limit in 500 ns, and the move with the input at the top of the span

namespace eval overrange {
    variable span_top 0.95
    variable limit_mv 5.0
}

# rows of level, move of the low cell, move of the high cell, source current; sorted by level
proc overrange::load {path} {
    set fh [open $path r]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    if {[lindex $lines 0] ne {level move_low_mv move_high_mv current_ua}} { error "$path: unexpected header" }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set row [string trim $line]
        if {[llength $row] != 4} { error "$path: short row: $line" }
        foreach value $row {
            if {![string is double -strict $value]} { error "$path: not a number: $value" }
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} { error "$path: no data" }
    return [lsort -real -index 0 $rows]
}

# the larger move of the two cells at each level, then the 5 mV crossing, interpolated on a log
# scale because leakage grows exponentially with the input level
proc overrange::check {rows} {
    variable span_top
    variable limit_mv
    if {abs([lindex $rows 0 0] - $span_top) > 1e-6} { error "the sweep must start at the top of the span, $span_top V" }
    set previous {}
    set crossing {}
    foreach row $rows {
        lassign $row level low high
        set move [expr {max(abs($low), abs($high))}]
        if {$previous eq {}} {
            set top $move
            if {$move >= $limit_mv} { error "a held sample moves [format %.3g $move] mV already at $level V" }
        } elseif {$move >= $limit_mv} {
            lassign $previous l0 m0
            if {$m0 > 0} {
                set fraction [expr {log($limit_mv / $m0) / log($move / $m0)}]
            } else {
                set fraction [expr {($limit_mv - $m0) / ($move - $m0)}]
            }
            set crossing [expr {$l0 + ($level - $l0) * $fraction}]
            break
        }
        set previous [list $level $move]
    }
    if {$crossing eq {}} { error "no level of the sweep moves a held sample by $limit_mv mV" }
    return [dict create abs_max_v $crossing droop_top_mv $top]
}

proc overrange::main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not set" }
    set figures [check [load [file join $::env(SIGNOFF_DIR) overrange.txt]]]
    puts [format "abs_max_v = %.4f" [dict get $figures abs_max_v]]
    puts [format "droop_top_mv = %.3f" [dict get $figures droop_top_mv]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch overrange::main message]} {
        puts stderr "over-range check: $message"
        exit 1
    }
}
