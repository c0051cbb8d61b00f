#!/usr/bin/env tclsh
# model bench: captures by the ring at the corner that signoff gives, the model's parameters from them,
# and the model against a normal-mode capture and read-out of the whole transistor channel

source [file join [file dirname [info script]] model_fit.tcl]
source [file join [file dirname [info script]] channel_check.tcl]
source [file join [file dirname [info script]] pwl.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # the read path compresses toward the top of the span and the sampling bows by about 1 mV at its
    # middle, so each mode is fitted at three levels over the whole span
    variable levels {0.70 0.825 0.95}

    # captures in order: each level through the test gate (VTEST), then through the signal gate (IN).
    # in test mode IN sits at the bottom of the span.
    variable modes {test normal}
    variable idle_input 0.70

    # the last capture steps IN to the bottom of the span on the channel's input step and holds for the
    # droop, measured from 10 ns after the step for 500 ns
    variable droop_after 10e-9
    variable droop_hold 500e-9

    # sampling offsets from strobes 2 to 17 after run: the first two after run rise from the retiming
    # latches and the last two of a stop fall from a held ring
    variable first_strobe 2

    # read deck, in ns, with the channel's read slot
    variable first_slot 10
    variable slot 50
    variable address_at 1
    variable enable_at 6
    variable read_at 45
    variable read_bus_level 0.825

    # the reference judges a cell whose input held one level from 2.0 ns before its sampling instant,
    # which lets IN and INBUS settle through 50 ohm and the gate, until 1.1 ns after it, when its
    # neighbour has opened too. at least two cells a level.
    variable settle 2.0e-9
    variable after 1.1e-9
    variable per_level 2

    # the reference's probes, in the order of channel::signals
    variable probes {out pos0 pos1 pos2 pos3 run rstb ren}
}

# seconds from ns, the unit of the read deck's slot
proc model::seconds {t} { expr {$t * 1e-9} }

# {time level} changes in ns, as seconds
proc model::changes {list} {
    lmap change $list {list [seconds [lindex $change 0]] [lindex $change 1]}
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

proc model::probe {nodes} {
    lmap node $nodes {string cat v( $node )}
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

# captures in order, as {mode level}
proc model::captures {} {
    variable modes
    variable levels
    set list {}
    foreach mode $modes {
        foreach level $levels { lappend list [list $mode $level] }
    }
    return $list
}

# the channel's timeline for one capture of 21 edges, whose last 16 strobes write every cell once
proc model::capture_times {} {
    channel::use model_capture
    channel::times 0
}

# one capture by lwb_clkgen and lwb_ring on the channel's timeline: the clock through 50 ohm, rstb, run
# and test through kit buffers, IN and VTEST from 50 ohm at their levels from the start, so that every
# cell tracks the level while the ring clears, as after turns at one level. the tolerances change as in
# the channel's pass, from the loose set to the tight one a period before the last turn of writes, and
# stay tight through the hold.
proc model::capture_deck {path times stores mode level hold} {
    variable cells
    variable idle_input
    variable droop_after
    variable droop_hold
    set test [expr {$mode eq "test"}]
    set edge 50e-12
    set stop [expr {[dict get $times input_step] + 0.5e-9}]
    set input [list [list 0 [expr {$test ? $idle_input : $level}]]]
    if {$hold} {
        lappend input [list [dict get $times input_step] $idle_input]
        set stop [expr {[dict get $times input_step] + $droop_after + $droop_hold + 1e-9}]
    }
    set clock [channel::clock_changes $times]

    set lines [list [head "model bench: one capture by the ring, $mode mode at $level V"]]
    lappend lines "vdd vdd 0 {vdd}" "vhv vddhv 0 {vddhv}" "vdrv vdrv 0 {vdd}"
    lappend lines [card vclkp clkp_source 0 [logic_pwl $clock 0 $edge]]
    lappend lines [card vclkn clkn_source 0 [logic_pwl [lmap change $clock {list [lindex $change 0] [expr {1 - [lindex $change 1]}]}] 1 $edge]]
    lappend lines "rclkp clkp_source clkp 50" "rclkn clkn_source clkn 50"
    lappend lines [card vrstb rstb_source 0 [logic_pwl [list [list [dict get $times reset_fall] 0] [list [dict get $times reset_rise] 1]] 1 $edge]]
    lappend lines [card vrun run_source 0 [logic_pwl [list [list [dict get $times run_rise] 1] [list [dict get $times run_fall] 0]] 0 $edge]]
    lappend lines "vtest test_source 0 [expr {$test ? "{vdd}" : 0}]"
    foreach pin {rstb run test} {
        lappend lines "xbuf_$pin $pin ${pin}_source vdrv 0 sg13g2_buf_4"
    }
    lappend lines [card vin in_source 0 [level_pwl $input $edge]] "rin in_source in 50"
    lappend lines "vvtest vtest_source 0 [expr {$test ? $level : $idle_input}]" "rvtest vtest_source vtest 50"
    lappend lines "xclk clkp clkn ph1 ph1b ph2 ph2b vdd 0 lwb_clkgen"
    lappend lines "xring ph1 ph1b ph2 ph2b run rstb [bus strb] [bus strbb] pos0 pos1 pos2 pos3 vdd 0 lwb_ring"
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "xload$bit pos_load$bit pos$bit vdrv 0 sg13g2_inv_1"
    }
    lappend lines "xmux in vtest test inbus vdd vddhv 0 lwb_inmux"

    # reads deselected, every follower source clamped
    lappend lines "vsel rselb 0 {vddhv}" "rload rbus 0 100k"
    lappend lines "xarr inbus [bus strb] [bus strbb] [lrepeat $cells rselb] rbus vdd vddhv 0 lwb_array"

    set saved [concat v(clkp) v(in) v(vtest) v(inbus) [probe [bus strb]] [probe [bus strbb]] [probe $stores]]
    lappend lines ".save $saved" ".option method=trap klu" ".tran 10p [ns $stop] 0 10n"
    lappend lines ".control" "option [dict get $channel::tolerances loose]" "stop when time=[ns [dict get $times tight_from]]" "run"
    lappend lines "option [dict get $channel::tolerances tight]" "resume" "let steps = length(time)" "print steps"
    lappend lines "set wr_singlescale" "set wr_vecnames" "wrdata [file rootname [file tail $path]].txt $saved" ".endc" ".end"
    write $path [join $lines \n]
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
    # third of its cpu. chgtol 3e-13 stopped on a timestep error at inbus at ss_cold.
    lappend lines ".save v(out)" ".option method=gear reltol=1e-3 chgtol=1e-13 trtol=15 klu"
    lappend lines ".control" "tran 0.1n [ns [seconds $stop]] 0 5n" "let steps = length(time)" "print steps"
    lappend lines "set wr_singlescale" "set wr_vecnames" "wrdata [file rootname [file tail $path]].txt v(out)" ".endc" ".end"
    write $path [join $lines \n]
}

# the reference: the channel bench's netlists and fixture, driven by the model plan's stimulus, a
# normal-mode capture with flat stretches at the three levels, then every cell read back
proc model::reference_deck {path} {
    variable root
    variable probes
    set saved {}
    foreach name $channel::signals {
        if {$name in $probes} {
            lappend saved v($name)
        } elseif {$name eq "rundelayed"} {
            lappend saved v(xdut.xring.rundelayed)
        } else {
            lappend saved v(xdut.$name)
        }
    }
    set lines [list [head "model bench: reference, the whole channel at three levels, read back"]]
    lappend lines ".include \"[file join $root cells lwb_channel.spice]\""
    lappend lines "vdd vdd 0 {vdd}" "vddhv vddhv 0 {vddhv}" "vdrv vdrv 0 {vdd}"
    lappend lines ".include \"[file join $root benches channel_fixture.inc]\""
    lappend lines ".include \"[file join $root benches model_stimulus.inc]\""
    lappend lines ".save [join $saved]" ".option method=trap klu" ".tran 10p [ns [channel::stop_time]] 0 10n"
    lappend lines ".control" "let steps = length(time)" "print steps"
    lappend lines "wrdata model_reference.txt [join $saved]" ".endc" ".end"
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

# reads of the reference in address order, and the cells that sampled a settled level, as {cell volts}
proc model::reference {vdd} {
    variable settle
    variable after
    variable cells
    channel::use model
    set waves [channel::read_waves model_reference.txt]
    set times [channel::times 0]
    set threshold [expr {$vdd / 2.0}]
    channel::check_slots $waves $times $threshold
    set facts [channel::pointer $waves $times $threshold]
    if {[dict get $facts stray] || [dict get $facts first] != 0 || [dict get $facts last] != [dict get $facts pos]} {
        error "the reference ring ran wrong: $facts"
    }

    # each cell samples where its strobe falls for the last time before the reads
    set instants {}
    for {set cell 0} {$cell < $cells} {incr cell} {
        set falls [lsearch -all -inline -index 1 [channel::edges $waves strb$cell [dict get $times reset_fall] \
            [dict get $times read] $threshold] fall]
        if {![llength $falls]} { error "strb$cell of the reference never falls" }
        lappend instants [lindex $falls end 0]
    }
    set steps [channel::stretch_steps $times]
    set steps [list [list 0 [lindex $steps 0 1]] {*}$steps [list [dict get $times input_step] $channel::park]]
    list [channel::reads $waves $times] [settled_cells $instants $steps $settle $after] [dict get $facts pos]
}

proc model::range {values format} {
    list [format $format [tcl::mathfunc::min {*}$values]] [format $format [tcl::mathfunc::max {*}$values]]
}

proc model::run {} {
    global env
    variable root
    variable cells
    variable levels
    variable modes
    variable first_strobe
    variable first_slot
    variable slot
    variable enable_at
    variable read_at
    variable droop_after
    variable droop_hold
    variable per_level

    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER PDK_ROOT} {
        if {![info exists env($name)]} { error "$name is not set" }
    }
    set folder $env(SIGNOFF_DIR)
    cd $folder
    set stores [stores $env(SIGNOFF_NETLIST)]
    set steps 0
    set times [capture_times]
    set snapshot [dict get $times input_step]

    # captures by the ring, the last one followed by a hold
    set captures [captures]
    set snapshots [dict create]
    set index 0
    foreach capture $captures {
        lassign $capture mode level
        set hold [expr {$index == [llength $captures] - 1}]
        capture_deck model_capture_$index.sp $times $stores $mode $level $hold
        incr steps [simulate $folder model_capture_$index.sp]
        set data [waves::load model_capture_$index.txt]
        set strobes [strobes $data $env(SIGNOFF_VDD)]
        if {[llength $strobes] != [dict get $times count] - 1} {
            error "capture $index: [llength $strobes] strobes rose in [dict get $times count] edges of run"
        }
        if {[lindex $strobes end-15 0] < [dict get $times tight_from]} {
            error "capture $index: the last turn of writes begins before the tight tolerances"
        }
        dict lappend snapshots $mode [lmap store $stores {value_at $data v($store) $snapshot}]
        if {$mode eq "normal" && ![info exists offsets]} {
            set offsets [sampling_offsets $data $env(SIGNOFF_VDD) $first_strobe]
        }
        incr index
    }
    set begin [expr {$snapshot + $droop_after}]
    set rates [droop_rates $data [probe $stores] $begin [expr {$begin + $droop_hold}]]

    # readback of the normal-mode captures, cell k holding the level k mod 3
    set count [llength $levels]
    set held {}
    for {set k 0} {$k < $cells} {incr k} {
        lappend held [lindex [dict get $snapshots normal] [expr {$k % $count}] $k]
    }
    read_deck model_read.sp $stores $held
    incr steps [simulate $folder model_read.sp]
    set waves [waves::load model_read.txt]
    set reads [slot_reads $waves [seconds $first_slot] [seconds $slot] [seconds $read_at] $cells]
    set precharge [value_at $waves v(out) [seconds [expr {$first_slot - 0.5}]]]
    set settle [settle_time $waves [seconds $first_slot] [seconds $slot] [seconds $enable_at] [seconds $read_at] $cells]

    # pedestal and gain of each mode: its own sampling line through the common read line
    foreach mode $modes {
        dict set fits $mode [transfer $levels [dict get $snapshots $mode] $held $reads]
    }
    set parameters {}
    foreach normal [dict get $fits normal cells] test [dict get $fits test cells] rate $rates offset $offsets {
        lassign $normal pedestal gain
        lappend parameters [list $pedestal $gain {*}$test [expr {$gain * $rate}] $offset]
    }
    write_parameters lwb_params.txt $env(SIGNOFF_CORNER) $precharge $settle $parameters

    # the whole transistor channel, normal mode
    reference_deck model_reference.sp
    incr steps [simulate $folder model_reference.sp]
    lassign [reference $env(SIGNOFF_VDD)] transistor settled pos

    # the model at the same levels, which its testbench spaces evenly over the span
    set sources [list [file join $root model lwb_channel_model.sv] [file join $root model lwb_channel_model_tb.sv]]
    if {[catch {exec iverilog -g2012 -o model_tb {*}$sources 2>@1} message]} { error "iverilog failed: $message" }
    if {[catch {exec vvp -n model_tb +lwb_params=lwb_params.txt +levels=$count > model_reads.txt 2>@1} message]} {
        error "the model run failed: $message"
    }
    set handle [open model_reads.txt]
    set modelled_levels [lmap {- - level} [regexp -all -inline -line {^level (\d+) (\S+)$} [read $handle]] {set level}]
    close $handle
    if {[llength $modelled_levels] != $count} { error "the model ran [llength $modelled_levels] levels" }
    foreach modelled $modelled_levels level $levels {
        if {abs($modelled - $level) > 1e-6} { error "the model ran $modelled V where the transistors ran $level V" }
    }
    set modelled [dict values [read_model model_reads.txt]]
    lassign [compare_cells $levels $modelled $settled $transistor $per_level] error_mv error_level error_cell

    puts [format "error_mv = %.4f" $error_mv]
    puts [format "error_level_v = %.4f" $error_level]
    puts "error_cell = $error_cell"
    puts "settled_cells = [llength $settled]"
    puts "reference_pos = $pos"
    foreach mode $modes {
        set cells_fit [dict get $fits $mode cells]
        lassign [range [lmap fit $cells_fit {lindex $fit 0}] %.5f] low high
        puts "${mode}_pedestal_min_v = $low"
        puts "${mode}_pedestal_max_v = $high"
        lassign [range [lmap fit $cells_fit {lindex $fit 1}] %.5f] low high
        puts "${mode}_gain_min = $low"
        puts "${mode}_gain_max = $high"
    }
    puts [format "read_gain = %.5f" [dict get $fits normal read_gain]]
    lassign [range $offsets %.2f] low high
    puts "offset_min_ps = $low"
    puts "offset_max_ps = $high"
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
