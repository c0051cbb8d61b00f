package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tcl crossed_table.tcl]
source $script
set cases [file join $root tests cases crossed_good]

# one cell of the figure table, which comes after the corner table
proc cell_of {text corner column} {
    set lines [split $text \n]
    set header {}
    foreach line $lines {
        if {[string match "| Corner | crossed_pointer*" $line]} { set header $line }
    }
    set index [lsearch -glob [lmap field [split $header |] {string trim $field}] "$column*"]
    set found {}
    foreach line $lines {
        if {[string match "| $corner |*" $line]} { set found $line }
    }
    string trim [lindex [split $found |] $index]
}

test crossed-corners "corner blocks read in order with vddhv and passives" -body {
    set corners [crossed::corners [file join $::cases crossed.toml]]
    list [llength $corners] [dict get [lindex $corners 0] name] [dict get [lindex $corners 0] vddhv] \
        [dict get [lindex $corners 0] res] [dict exists [lindex $corners 1] res]
} -result {2 hot_low 3.0 bcs 0}

test crossed-values-placed "each value lands in its own corner's row and column, whatever the file's order" -body {
    set corners [crossed::corners [file join $::cases crossed.toml]]
    set values [crossed::values [file join $::cases spec values.csv]]
    set text [crossed::table $corners $values source]
    list [cell_of $text hot_low crossed_pointer] [cell_of $text hot_low droop] \
        [cell_of $text cold_high crossed_pointer] [cell_of $text cold_high droop]
} -result {15 4.2 16 0.03}

test crossed-settings "a row run with settings lands at its corner and names them" -body {
    set corners [crossed::corners [file join $::cases crossed.toml]]
    set values [dict create input_range [dict create hot_low 0.99 unit "V vdd=1.08" netlist schematic]]
    set text [crossed::table $corners $values source]
    list [cell_of $text hot_low input_range] [string match "*input_range (V vdd=1.08)*" $text]
} -result {0.99 1}

test crossed-whole "the whole file carries the verdict table" -body {
    set text [exec tclsh $::script [file join $::cases crossed.toml] $::cases]
    list [string match "*| Hold droop over 500 ns | at most 5 | 4.2 |*" $text] [string match "*| hot_low | ff | 1.08 | 3.0 | 85 | bcs |*" $text] \
        [string match "*Extracted from the layout in these runs: lwb_array.*" $text]
} -result {1 1 1}

test crossed-no-value "a row without a value at a corner says so" -body {
    set corners [crossed::corners [file join $::cases crossed.toml]]
    set values [dict create droop [dict create hot_low 1.0 unit mV netlist schematic]]
    set text [crossed::table $corners $values source]
    list [cell_of $text cold_high droop] [cell_of $text hot_low droop] [cell_of $text hot_low bandwidth]
} -result {{no value} 1.0 {no value}}

test crossed-extracted "cells simulated from a layout are named" -body {
    list [crossed::extracted $::cases] [crossed::extracted [file join $::cases absent]]
} -result {lwb_array {}}

test crossed-missing "a run folder without values fails" -body {
    exec tclsh $::script [file join $::cases crossed.toml] [file join $::cases absent]
} -returnCodes error -match glob -result {*values.csv*}

test crossed-garbled "a value that is not a number fails" -setup {
    set path [makeFile "row,where,value,unit,netlist\ndroop,hot_low,4.2x,mV,schematic" garbled.csv]
} -body {
    crossed::values $path
} -cleanup {
    removeFile garbled.csv
} -returnCodes error -match glob -result {*not a number*}

test crossed-no-vddhv "a corner without its read supply fails" -setup {
    set path [makeFile "\[\[corner\]\]\nname = \"x\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 27\n" bare.toml]
} -body {
    crossed::corners $path
} -cleanup {
    removeFile bare.toml
} -returnCodes error -match glob -result {*no vddhv*}

cleanupTests
