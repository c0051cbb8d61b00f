# wrdata table with one time column and a header of vector names, shared by the checks

namespace eval waves {}

# columns by name, and rows of numbers in time order
proc waves::load {path} {
    set fh [open $path r]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    set names [lindex $lines 0]
    set columns {}
    set index 0
    foreach name $names {
        dict set columns $name $index
        incr index
    }
    set rows {}
    set last -1
    foreach line [lrange $lines 1 end] {
        set row [string trim $line]
        if {[llength $row] != [llength $names]} { error "$path: short row: $line" }
        foreach value $row {
            if {![string is double -strict $value]} { error "$path: not a number: $value" }
        }
        set time [lindex $row 0]
        if {$time < $last} { error "$path: time runs backwards at $time" }
        set last $time
        lappend rows $row
    }
    if {[llength $rows] < 2} { error "$path: no data" }
    return [dict create columns $columns rows $rows]
}

proc waves::require {path data names} {
    foreach name $names {
        if {![dict exists [dict get $data columns] $name]} { error "$path: no column $name" }
    }
}
