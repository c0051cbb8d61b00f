#!/usr/bin/env tclsh
# readback inl of the inl bench: gain and offset fit, residual referred to the input

namespace eval inl {}

# wrdata file with levels, reads and settling, each behind its index column
proc inl::read_table {path} {
    set file [open $path]
    set rows {}
    set number 0
    while {[gets $file line] >= 0} {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        if {[llength $words] != 6} {
            close $file
            error "$path line $number: [llength $words] fields, expected 6"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                close $file
                error "$path line $number: '$word' is not a number"
            }
        }
        lappend rows [list [lindex $words 1] [lindex $words 3] [lindex $words 5]]
    }
    close $file
    return $rows
}

# rows of {input read settling}: least-squares line, then the peak-to-peak residual over the gain
proc inl::fit {rows} {
    set n [llength $rows]
    if {$n < 3} {
        error "an inl fit needs at least 3 levels, got $n"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach row $rows {
        lassign $row x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set spread [expr {$n * $sxx - $sx * $sx}]
    if {$spread <= 0} {
        error "the input levels do not differ"
    }
    set gain [expr {($n * $sxy - $sx * $sy) / $spread}]
    set offset [expr {($sy - $gain * $sx) / $n}]
    if {$gain <= 0} {
        error "read gain $gain is not positive"
    }
    set residuals {}
    set moving 0.0
    foreach row $rows {
        lassign $row x y settle
        lappend residuals [expr {($y - $offset - $gain * $x) / $gain}]
        set moving [expr {max($moving, $settle)}]
    }
    dict create gain $gain offset $offset residuals $residuals \
        inl_pp_mv [expr {1e3 * ([tcl::mathfunc::max {*}$residuals] - [tcl::mathfunc::min {*}$residuals])}] \
        moving_max_mv [expr {1e3 * $moving}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "SIGNOFF_DIR must be set"
        exit 1
    }
    set result [inl::fit [inl::read_table [file join $env(SIGNOFF_DIR) inl.txt]]]
    puts [format "inl_pp_mv = %.4f" [dict get $result inl_pp_mv]]
    puts [format "read_gain = %.4f" [dict get $result gain]]
    puts [format "read_offset_v = %.4f" [dict get $result offset]]
    puts [format "settling_max_mv = %.4f" [dict get $result moving_max_mv]]
}
