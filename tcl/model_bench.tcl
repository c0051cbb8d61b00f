#!/usr/bin/env tclsh
# model bench: block runs at the corner that signoff gives, the model's parameters from them, and the
# model against a separate normal-mode transistor readback

source [file join [file dirname [info script]] model_fit.tcl]
source [file join [file dirname [info script]] pwl.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # the read path compresses toward the top of the span, so the fit takes three levels over the whole
    # span and not two inner ones
    variable test_levels {0.70 0.825 0.95}
    variable normal_levels {0.70 0.825 0.95}

    # capture decks, in ns: one turn of strobes, strobe k high from 2 + k to 4 + k as the ring drives
    # it, every storage node starting at the level, as after the turns that a tester runs first.
    # snapshot 3 ns after the last strobe falls.
    variable strobe_start 2
    variable snapshot_at 22
    variable droop_after 10
    variable droop_hold 500

    # trapezoidal steps at reltol 2e-4 put every stored level 0.14 mV under a run at reltol 5e-5 and
    # chgtol 1e-15 (0.35 mV in one capture), at 40% of its cpu. gear at 1e-3, the read decks'
    # setting, puts them 2.6 mV under.
    variable capture_options "method=trap reltol=2e-4 chgtol=1e-14"

    # read decks, in ns, with the channel bench's slot
    variable first_slot 10
    variable slot 50
    variable address_at 1
    variable enable_at 6
    variable read_at 45
    variable read_bus_level 0.825

    # timing deck, in ns: four edges, reset, 17 edges of run, so that every strobe falls once
    variable run_rise 6.4
    variable run_edges 17
    variable timing_stop 27

    variable edge 0.05
}

# seconds from ns, the unit of the timelines above
proc model::seconds {t} { expr {$t * 1e-9} }

# {time level} changes in ns, as seconds
proc model::changes {list} {
    lmap change $list {list [seconds [lindex $change 0]] [lindex $change 1]}
}

# pwl of a level from {time volts} steps
proc model::level_pwl {steps} {
    variable edge
    set points [list 0 [format %.4f [lindex $steps 0 1]]]
    set last [lindex $steps 0 1]
    foreach step [lrange $steps 1 end] {
        lassign $step t volts
        lappend points [ns [seconds [expr {$t - $edge / 2}]]] [format %.4f $last] [ns [seconds [expr {$t + $edge / 2}]]] [format %.4f $volts]
        set last $volts
    }
    return $points
}

proc model::head {title} {
    global env
    set stdcells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    return [join [list $title ".include \"$env(SIGNOFF_HEADER)\"" ".include \"$env(SIGNOFF_NETLIST)\"" ".include \"$stdcells\""] \n]
}

proc model::bus {name} {
    variable cells
    set nodes {}
    for {set i 0} {$i < $cells} {incr i} { lappend nodes $name$i }
    return $nodes
}

# storage node names, as the extracted array or the schematic gives them
proc model::stores {netlist} {
    variable cells
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    set extracted [regexp {\mx0_store\M} $text]
    set names {}
    for {set i 0} {$i < $cells} {incr i} {
        lappend names [expr {$extracted ? "xarr.x${i}_store" : "xarr.x$i.store"}]
    }
    return $names
}

# captures in order: mode, level
proc model::captures {} {
    variable test_levels
    variable normal_levels
    set list {}
    foreach level $test_levels { lappend list [list test $level] }
    foreach level $normal_levels { lappend list [list normal $level] }
    return $list
}

# one capture at one level and mode; the last one then holds at the top of the span while the bus
# sits at the bottom
proc model::capture_deck {path stores mode level hold} {
    variable cells
    variable edge
    variable strobe_start
    variable snapshot_at
    variable droop_after
    variable droop_hold
    variable capture_options

    set test [expr {$mode eq "test"}]
    set input [list [list 0 [expr {$test ? [lindex [normal_levels] 0] : $level}]]]
    set stop [expr {$snapshot_at + 1}]
    if {$hold} {
        lappend input [list $stop [lindex [normal_levels] 0]]
        set stop [expr {$stop + $droop_after + $droop_hold + 2}]
    }

    set lines [list [head "model bench: one capture of every cell"]]
    lappend lines "vdd vdd 0 {vdd}" "vhv vddhv 0 {vddhv}"
    lappend lines [card vin in_source 0 [level_pwl $input]] "rin in_source in 50"
    lappend lines "vvtest vtest_source 0 [expr {$test ? $level : [lindex [normal_levels] 0]}]" "rvtest vtest_source vtest 50"
    lappend lines "vtest test_source 0 [expr {$test ? "{vdd}" : 0}]" "xbuf_test test test_source vdd 0 sg13g2_buf_4"
    lappend lines "xmux in vtest test inbus vdd vddhv 0 lwb_inmux"

    # strobes through the ring's own drivers, their inputs from kit inverters
    for {set k 0} {$k < $cells} {incr k} {
        set rise [expr {$strobe_start + $k}]
        lappend lines [card vp$k p$k 0 [logic_pwl [changes [list [list $rise 1] [list [expr {$rise + 2}] 0]]] 0 [seconds $edge]]]
        lappend lines "xdx$k x$k p$k vdd 0 sg13g2_inv_1" "xdq$k q$k x$k vdd 0 sg13g2_inv_1"
        lappend lines "xdrv$k x$k q$k strb$k strbb$k vdd 0 lwb_ring_driver"
    }

    # reads deselected, every follower source clamped
    lappend lines "vsel rselb 0 {vddhv}" "rload rbus 0 100k"
    lappend lines "xarr inbus [bus strb] [bus strbb] [lrepeat $cells rselb] rbus vdd vddhv 0 lwb_array"
    foreach store $stores {
        lappend lines [format ".ic v(%s)=%.4f" $store $level]
    }

    set saved [concat v(in) v(vtest) v(inbus) [lmap store $stores {string cat v( $store )}]]
    lappend lines ".save $saved" ".option $capture_options klu"
    lappend lines ".control" "tran 10p [ns [seconds $stop]] 0 2n" "let steps = length(time)" "print steps"
    lappend lines "set wr_singlescale" "set wr_vecnames" "wrdata [file rootname [file tail $path]].txt $saved" ".endc" ".end"
    write $path [join $lines \n]
    return $stop
}

proc model::normal_levels {} {
    variable normal_levels
    return $normal_levels
}

proc model::read_deck {path stores levels} {
    variable cells
    variable first_slot
    variable slot
    variable address_at
    variable enable_at
    variable read_bus_level

    # ren low and pre high at the slot start, address at 1 ns, pre low and ren high at 6 ns
    set enable {}
    set precharge {}
    set address [lrepeat 4 {}]
    for {set k 0} {$k < $cells} {incr k} {
        set start [expr {$first_slot + $k * $slot}]
        lappend enable [list $start 0] [list [expr {$start + $enable_at}] 1]
        lappend precharge [list $start 1] [list [expr {$start + $enable_at}] 0]
        for {set bit 0} {$bit < 4} {incr bit} {
            lset address $bit end+1 [list [expr {$start + $address_at}] [expr {($k >> $bit) & 1}]]
        }
    }
    set stop [expr {$first_slot + $cells * $slot}]
    lappend enable [list $stop 0]
    lappend precharge [list $stop 1]

    set lines [list [head "model bench: sixteen held cells read in turn"]]
    lappend lines "vdd vdd 0 {vdd}" "vhv vddhv 0 {vddhv}"
    lappend lines "vinbus inbus_source 0 $read_bus_level" "rinbus inbus_source inbus 50"
    lappend lines [card vren ren_source 0 [logic_pwl [changes $enable] 0 0.3e-9]] "xbuf_ren ren ren_source vdd 0 sg13g2_buf_4"
    lappend lines [card vpre pre_source 0 [logic_pwl [changes $precharge] 1 0.3e-9]] "xbuf_pre pre pre_source vdd 0 sg13g2_buf_4"
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines [card vraddr$bit raddr${bit}_source 0 [logic_pwl [changes [lindex $address $bit]] 0 0.3e-9]]
        lappend lines "xbuf_raddr$bit raddr$bit raddr${bit}_source vdd 0 sg13g2_buf_4"
    }
    lappend lines "xarr inbus [lrepeat $cells 0] [lrepeat $cells vdd] [bus rselb] rbus vdd vddhv 0 lwb_array"
    lappend lines "xdec raddr0 raddr1 raddr2 raddr3 ren pre [bus rselb] preb vdd vddhv 0 lwb_decoder"
    lappend lines "xbias vbn vbp vbpc vpre vddhv 0 lwb_bias"
    lappend lines "xbus rbus preb vpre vbp vbpc vddhv 0 lwb_readbus"
    lappend lines "xota rbus out out vbn vddhv 0 lwb_ota"
    lappend lines "xpad out 0 cparasitic c=2p"
    foreach store $stores level $levels {
        lappend lines [format ".ic v(%s)=%.6f" $store $level]
    }

    # chgtol 1e-13 and trtol 15 keep every read within 0.15 mv of a run at reltol 1e-4 at tt, at a
    # third of its cpu, and the offset is the same in every read deck. chgtol 3e-13 stopped on a
    # timestep error at inbus at ss_cold.
    lappend lines ".save v(out)" ".option method=gear reltol=1e-3 chgtol=1e-13 trtol=15 klu"
    lappend lines ".control" "tran 0.1n [ns [seconds $stop]] 0 5n" "let steps = length(time)" "print steps"
    lappend lines "set wr_singlescale" "set wr_vecnames" "wrdata [file rootname [file tail $path]].txt v(out)" ".endc" ".end"
    write $path [join $lines \n]
}

proc model::timing_deck {path} {
    variable root
    variable edge
    variable run_rise
    variable run_edges
    variable timing_stop
    variable cells

    set run_fall [expr {$run_rise + $run_edges}]
    set lines [list [head "model bench: strobe timing of the ring into the array, 500 mhz clock"]]
    lappend lines ".include \"[file join $root benches pointer_rig.inc]\""
    lappend lines "vclkp clkp_source 0 pulse(0 {vdd} 0.975n 50p 50p 950p 2n)"
    lappend lines "vclkn clkn_source 0 pulse({vdd} 0 0.975n 50p 50p 950p 2n)"
    lappend lines "vrstb rstb_source 0 pwl(0 {vdd} 4.4n {vdd} 4.45n 0 5.4n 0 5.45n {vdd})"
    lappend lines "vrun run_source 0 pwl([join [logic_pwl [changes [list [list $run_rise 1] [list $run_fall 0]]] 0 [seconds $edge]]])"
    set saved [concat v(clkp) [lmap node [bus strb] {string cat v( $node )}] [lmap node [bus strbb] {string cat v( $node )}]]
    lappend lines ".save $saved"

    # timing only: a 500 ps maximum step moves no offset by 0.4 ps against 100 ps, where reltol 2e-3
    # moved them by up to 60 ps
    lappend lines ".option method=gear reltol=1e-3 chgtol=1e-13 klu"
    lappend lines ".control" "tran 5p [ns [seconds $timing_stop]] 0 500p uic" "let steps = length(time)" "print steps"
    lappend lines "set wr_singlescale" "set wr_vecnames" "wrdata timing.txt $saved" ".endc" ".end"
    write $path [join $lines \n]
}

proc model::write {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# one ngspice run in the bench folder; any error it prints fails the bench
proc model::simulate {folder deck} {
    set log [file rootname $deck].log
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$status} { error "ngspice $deck failed: $message, see [file join $folder $log]" }
    foreach pattern {{(?m)^\s*(Error|ERROR|Fatal)\M} {(?i)timestep too small} {simulation\(s\) aborted}
        {interrupted due to error} {(?i)error:}} {
        if {[regexp $pattern $text line]} { error "ngspice $deck printed '$line', see [file join $folder $log]" }
    }
    if {![regexp {(?m)^steps\s*=\s*(\S+)} $text -> steps]} { error "ngspice $deck printed no step count" }
    return [expr {int($steps)}]
}

proc model::run {} {
    global env
    variable root
    variable cells
    variable test_levels
    variable normal_levels
    variable first_slot
    variable slot
    variable enable_at
    variable read_at
    variable snapshot_at
    variable droop_after
    variable droop_hold
    variable run_rise

    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER PDK_ROOT} {
        if {![info exists env($name)]} { error "$name is not set" }
    }
    set folder $env(SIGNOFF_DIR)
    cd $folder
    set stores [stores $env(SIGNOFF_NETLIST)]
    set steps 0

    # captures, the last one followed by a hold
    set captures [captures]
    set snapshots {}
    set index 0
    foreach capture $captures {
        lassign $capture mode level
        set hold [expr {$index == [llength $captures] - 1}]
        capture_deck model_capture_$index.sp $stores $mode $level $hold
        incr steps [simulate $folder model_capture_$index.sp]
        set data [waves::load model_capture_$index.txt]
        lappend snapshots [lmap store $stores {value_at $data v($store) [expr {$snapshot_at * 1e-9}]}]
        incr index
    }
    set begin [expr {($snapshot_at + 1 + $droop_after) * 1e-9}]
    set rates [droop_rates $data [lmap store $stores {string cat v( $store )}] $begin [expr {$begin + $droop_hold * 1e-9}]]

    # readback: the test captures alternate over the cells in one deck, each normal capture has its own
    set test_count [llength $test_levels]
    set test_stores [lrange $snapshots 0 $test_count-1]
    set alternate {}
    for {set k 0} {$k < $cells} {incr k} {
        lappend alternate [lindex $test_stores [expr {$k % $test_count}] $k]
    }
    set held [list $alternate {*}[lrange $snapshots $test_count end]]
    set reads {}
    set index 0
    foreach levels $held {
        read_deck model_read_$index.sp $stores $levels
        incr steps [simulate $folder model_read_$index.sp]
        set waves [waves::load model_read_$index.txt]
        lappend reads [slot_reads $waves [expr {$first_slot * 1e-9}] [expr {$slot * 1e-9}] [expr {$read_at * 1e-9}] $cells]
        if {$index == 0} {
            set precharge [value_at $waves v(out) [expr {($first_slot - 0.5) * 1e-9}]]
            set settle [settle_time $waves [expr {$first_slot * 1e-9}] [expr {$slot * 1e-9}] \
                [expr {$enable_at * 1e-9}] [expr {$read_at * 1e-9}] $cells]
        }
        incr index
    }

    # strobe timing
    timing_deck model_timing.sp
    incr steps [simulate $folder model_timing.sp]
    set offsets [strobe_offsets [waves::load timing.txt] $env(SIGNOFF_VDD) [expr {$run_rise * 1e-9}]]

    # parameters from the test-mode transfer
    set transfer [transfer $test_levels $test_stores $alternate [lindex $reads 0]]
    set parameters {}
    foreach fit [dict get $transfer cells] rate $rates offset $offsets {
        lassign $fit pedestal gain
        lappend parameters [list $pedestal $gain [expr {$gain * $rate}] $offset]
    }
    write_parameters lwb_params.txt $env(SIGNOFF_CORNER) $precharge $settle $parameters

    # the model at the normal-mode levels, which its testbench spaces evenly over the span
    set sources [list [file join $root model lwb_channel_model.sv] [file join $root model lwb_channel_model_tb.sv]]
    if {[catch {exec iverilog -g2012 -o model_tb {*}$sources 2>@1} message]} { error "iverilog failed: $message" }
    if {[catch {exec vvp -n model_tb +lwb_params=lwb_params.txt +levels=[llength $normal_levels] > model_reads.txt 2>@1} message]} {
        error "the model run failed: $message"
    }
    set handle [open model_reads.txt]
    set modelled_levels [lmap {- - level} [regexp -all -inline -line {^level (\d+) (\S+)$} [read $handle]] {set level}]
    close $handle
    if {[llength $modelled_levels] != [llength $normal_levels]} { error "the model ran [llength $modelled_levels] levels" }
    foreach modelled $modelled_levels level $normal_levels {
        if {abs($modelled - $level) > 1e-6} { error "the model ran $modelled V where the transistors ran $level V" }
    }
    set modelled [dict values [read_model model_reads.txt]]
    lassign [compare $modelled [lrange $reads 1 end]] error_mv capture cell

    set pedestals [lmap fit [dict get $transfer cells] {lindex $fit 0}]
    set gains [lmap fit [dict get $transfer cells] {lindex $fit 1}]
    puts [format "error_mv = %.4f" $error_mv]
    puts [format "error_level_v = %.4f" [lindex $normal_levels $capture]]
    puts "error_cell = $cell"
    puts [format "pedestal_min_v = %.5f" [tcl::mathfunc::min {*}$pedestals]]
    puts [format "pedestal_max_v = %.5f" [tcl::mathfunc::max {*}$pedestals]]
    puts [format "gain_min = %.5f" [tcl::mathfunc::min {*}$gains]]
    puts [format "gain_max = %.5f" [tcl::mathfunc::max {*}$gains]]
    puts [format "read_gain = %.5f" [dict get $transfer read_gain]]
    puts [format "offset_min_ps = %.2f" [tcl::mathfunc::min {*}$offsets]]
    puts [format "offset_max_ps = %.2f" [tcl::mathfunc::max {*}$offsets]]
    puts [format "droop_max_mv_per_us = %.5f" [expr {1e-3 * [tcl::mathfunc::max {*}[lmap rate $rates {expr {abs($rate)}}]]}]]
    puts [format "precharge_v = %.5f" $precharge]
    puts [format "settle_ns = %.3f" [expr {$settle * 1e9}]]
    puts "steps = $steps"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch model::run message]} {
        puts stderr "model bench: $message"
        exit 1
    }
}
