#!/usr/bin/env tclsh
# sequencer testbench around the channel model, and the reset test, both under icarus

namespace eval sequencer {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable design rtl/lwb_sequencer.sv
    variable bench benches/sequencer_tb.sv
    variable reset_bench benches/sequencer_reset_tb.sv
    variable parameters benches/sequencer_model.txt
}

# the single count printed as "NAME = N" in a simulation log
proc sequencer::figure {log name} {
    set values {}
    foreach line [split $log \n] {
        if {[regexp "^$name = (.*)\$" [string trim $line] -> value]} { lappend values [string trim $value] }
    }
    if {[llength $values] == 0} { error "no $name line in the log" }
    if {[llength $values] > 1} { error "$name printed [llength $values] times" }
    set value [lindex $values 0]
    if {![string is integer -strict $value] || $value < 0} { error "$name is not a count: $value" }
    return $value
}

# compile and run one testbench in dir, keeping its log there
proc sequencer::simulate {dir name sources {plusargs {}}} {
    variable root
    set paths {}
    foreach source $sources {
        set path [file join $root $source]
        if {![file exists $path]} { error "$name: $source is missing" }
        lappend paths $path
    }
    set image [file join $dir $name.vvp]
    if {[catch {exec iverilog -g2012 -o $image {*}$paths 2>@1} message]} {
        error "$name does not compile: $message"
    }
    set here [pwd]
    cd $dir
    set failed [catch {exec vvp -n $image {*}$plusargs 2>@1} log]
    cd $here
    set fh [open [file join $dir $name.log] w]
    puts $fh $log
    close $fh
    if {$failed} { error "$name did not run: $log" }
    return $log
}

proc sequencer::main {model} {
    variable design
    variable bench
    variable reset_bench
    variable parameters
    variable root
    if {![info exists ::env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not set" }
    set dir [file normalize $::env(SIGNOFF_DIR)]
    file mkdir $dir

    set log [simulate $dir sequencer_reset [list $reset_bench $design]]
    set unknown [figure $log unknown_outputs]

    set parameter_file [file join $root $parameters]
    if {![file exists $parameter_file]} { error "$parameters is missing" }
    set log [simulate $dir sequencer_bench [list $bench $design $model] [list +lwb_params=$parameter_file]]
    set checks [figure $log checks]
    if {$checks == 0} { error "the testbench made no checks" }
    set failures [figure $log failures]

    puts "checks = $checks"
    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set model [lindex [concat $::argv model/lwb_channel_model.sv] 0]
    if {[catch {sequencer::main $model} message]} {
        puts stderr "sequencer: $message"
        exit 1
    }
}
