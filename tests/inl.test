package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. tcl inl.tcl]

# seven levels over the span, read through gain 0.9 and 0.95 V of offset, plus a bend
proc levels {bend {gain 0.9}} {
    set rows {}
    foreach k {3 0 6 2 5 1 4} {
        set x [expr {0.70 + $k * 0.25 / 6}]
        set u [expr {($x - 0.825) / 0.125}]
        lappend rows [list $x [expr {0.95 + $gain * $x + $bend * ($u * $u)}] 0.0001]
    }
    return $rows
}

proc pp {rows} {
    format %.3f [dict get [inl::fit $rows] inl_pp_mv]
}

test inl-straight {a straight read has no inl} -body {
    pp [levels 0]
} -result 0.000

test inl-bow {a 1 mV bow at the output reads as its known input-referred peak-to-peak} -body {
    # u^2 on seven even points leaves residuals from -4/9 to 5/9 of the bow, over gain 0.9
    pp [levels 1e-3]
} -result [format %.3f [expr {1.0 / 0.9}]]

test inl-half-gain {half the gain doubles the input-referred figure} -body {
    expr {[pp [levels 1e-3 0.45]] / [pp [levels 1e-3 0.9]]}
} -result 2.0

test inl-order {the order of the levels does not matter} -body {
    expr {[pp [lreverse [levels 1e-3]]] == [pp [levels 1e-3]]}
} -result 1

test inl-sign {a bow of either sign gives the same figure} -body {
    expr {[pp [levels -1e-3]] == [pp [levels 1e-3]]}
} -result 1

test inl-gain {the fit finds the gain} -body {
    format %.4f [dict get [inl::fit [levels 0 0.87]] gain]
} -result 0.8700

test inl-inverted {an inverting read path is refused} -body {
    inl::fit [levels 0 -0.9]
} -returnCodes error -match glob -result {*not positive*}

test inl-too-few {two levels are refused} -body {
    inl::fit [lrange [levels 0] 0 1]
} -returnCodes error -match glob -result {*at least 3*}

test inl-missing-file {a missing table is an error} -body {
    inl::read_table [file join [file dirname [info script]] cases no_such_file.txt]
} -returnCodes error -match glob -result *

# seven rows as wrdata writes them: each vector behind a copy of the first
proc table {rows} {
    join [lmap row $rows {
        lassign $row x y settle
        format " %.6e\t%.6e\t %.6e\t%.6e\t %.6e\t%.6e" $x $x $x $y $x $settle
    }] \n
}

test inl-garbled-file {a garbled table is an error} -setup {
    set path [makeFile "[table [lrange [levels 0] 0 0]]\n 0.7\t0.7\t 0.7\tnan?\t 0.7\t1e-5" inl_garbled.txt]
} -body {
    inl::read_table $path
} -cleanup {
    removeFile inl_garbled.txt
} -returnCodes error -match glob -result {*not a number*}

test inl-file {a table in wrdata's form reads back its levels and reads} -setup {
    set path [makeFile [table [levels 0]] inl_table.txt]
} -body {
    set rows [inl::read_table $path]
    list [llength $rows] [format %.4f [lindex $rows 1 0]] [format %.4f [lindex $rows 1 1]]
} -cleanup {
    removeFile inl_table.txt
} -result {7 0.7000 1.5800}

cleanupTests
