#!/usr/bin/env tclsh

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable platform ihp-sg13g2
    variable corners {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
    }
    # forwarded clocks, which check_setup lists as outputs without a delay
    variable clock_ports {clkp clkn}
}

proc flow::read_text {path} {
    if {![file isfile $path]} { error "$path is missing" }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

proc flow::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *inf* $value] || [string match -nocase *nan* $value]} {
        error "$what is not a number: $value"
    }
    return $value
}

# detailed router's DRC report: one block a violation, an empty file when clean
proc flow::route_violations {path} {
    set count 0
    set boxes 0
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {[regexp {^\s+bbox = \(\s*[-0-9.e]+,\s*[-0-9.e]+\s*\) - \(\s*[-0-9.e]+,\s*[-0-9.e]+\s*\) on Layer \S+$} $line]} {
            incr boxes
        } elseif {![regexp {^\s+(srcs|congestion information|comment):} $line]} {
            error "$path: unparsed line: $line"
        }
    }
    if {$boxes != $count} { error "$path: $count violations but $boxes boxes" }
    return $count
}

# worst setup and hold slack of one corner's timing log
proc flow::worst_slacks {path} {
    set found {}
    foreach line [split [read_text $path] \n] {
        if {![regexp {^worst slack (max|min) (\S+)$} $line -> side value]} continue
        set check [dict get {max setup min hold} $side]
        if {[dict exists $found $check]} { error "$path: $check slack reported twice" }
        dict set found $check [number $value "$path: $check slack"]
    }
    foreach check {setup hold} {
        if {![dict exists $found $check]} { error "$path: no $check slack" }
    }
    return $found
}

# slew, fanout and capacitance violators of one corner
proc flow::electrical_violations {path} {
    set found {}
    foreach line [split [read_text $path] \n] {
        if {![regexp {^max (slew|fanout|cap) violation count (\S+)$} $line -> kind value]} continue
        if {[dict exists $found $kind]} { error "$path: $kind violations reported twice" }
        if {![string is digit -strict $value]} { error "$path: $kind violation count is not a count: $value" }
        dict set found $kind $value
    }
    foreach kind {slew fanout cap} {
        if {![dict exists $found $kind]} { error "$path: no $kind violation count" }
    }
    return [tcl::mathop::+ {*}[dict values $found]]
}

# a corner's figure is the worse of its setup and hold slack
proc flow::corner_slack {found} {
    return [expr {min([dict get $found setup], [dict get $found hold])}]
}

# ports that check_setup lists, by its warning
proc flow::setup_warnings {path} {
    set found {}
    set what ""
    foreach line [split [read_text $path] \n] {
        if {[regexp {^Warning: There (?:is|are) \d+ (.+)\.$} $line -> what]} {
            dict set found $what {}
        } elseif {$what ne "" && [regexp {^  (\S+)$} $line -> name]} {
            dict lappend found $what $name
        } else {
            set what ""
        }
    }
    return $found
}

proc flow::check_constrained {path} {
    variable clock_ports
    dict for {what names} [setup_warnings $path] {
        foreach name $names {
            if {$name ni $clock_ports} { error "$path: $what: $name" }
        }
        if {![llength $names]} { error "$path: $what" }
    }
}

# instances without fill, and their area, from the final report
proc flow::cell_usage {path} {
    set text [read_text $path]
    if {![regexp -line {^\s+Total\s+(\d+)\s+(\S+)$} $text -> total]} { error "$path: no cell total" }
    if {![regexp -line {^\s+Fill cell\s+(\d+)\s+\S+$} $text -> fill]} { set fill 0 }
    if {![regexp -line {^Design area (\S+) um\^2 } $text -> area]} { error "$path: no design area" }
    return [list cells [expr {$total - $fill}] area_um2 [number $area "$path: design area"]]
}

proc flow::run {log args} {
    if {[catch {exec {*}$args >& $log}]} { error "[lindex $args 0] failed, see $log" }
}

proc flow::main {argv} {
    variable root
    variable platform
    variable corners
    if {![info exists ::env(FLOW_HOME)]} { error "FLOW_HOME is not set" }
    set rtl [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root rtl lwb_sequencer.sv]}]]
    if {![file isfile $rtl]} { error "$rtl is missing" }
    set work [file join $root build flow]
    file delete -force $work
    file mkdir $work
    set results [file join $work results $platform lwb_sequencer base]
    set reports [file join $work reports $platform lwb_sequencer base]
    set kit [file join $::env(FLOW_HOME) platforms $platform]

    # stock flow
    run [file join $work flow.log] make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work LWB_RTL=$rtl NUM_CORES=2 finish

    # timing, one corner at a time
    set slacks {}
    set electrical {}
    foreach {corner lib} $corners {
        set log [file join $work timing_$corner.log]
        run $log env LWB_CORNER=$corner LWB_RESULTS=$results LWB_WORK=$work LWB_LIB=[file join $kit lib $lib] \
            LWB_RCX=[file join $kit rcx_patterns.rules] LWB_SDC=[file join $root flow lwb_sequencer.sdc] \
            openroad -no_init -no_splash -exit -threads 2 [file join $root flow corner.tcl]
        check_constrained $log
        dict set slacks $corner [worst_slacks $log]
        dict set electrical $corner [electrical_violations $log]
    }

    set violations [route_violations [file join $reports 5_route_drc.rpt]]
    set usage [cell_usage [file join $work logs $platform lwb_sequencer base 6_report.log]]

    puts "route_violations = $violations"
    dict for {corner found} $slacks {
        puts [format "slack_%s_ns = %.4f" $corner [corner_slack $found]]
    }
    dict for {corner found} $slacks {
        dict for {check value} $found { puts [format "%s_%s_ns = %.4f" $check $corner $value] }
    }
    dict for {corner count} $electrical { puts "electrical_violations_$corner = $count" }
    dict for {name value} $usage { puts "$name = $value" }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main $::argv} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
