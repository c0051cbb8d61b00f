package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model_fit.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# a line through three levels, read in any order
test model-fit-line "a straight line comes back exactly" -body {
    lassign [model::fit {{0.70 1.872} {0.825 1.992} {0.95 2.112}}] pedestal gain
    list [format %.4f $pedestal] [format %.4f $gain]
} -result {1.2000 0.9600}

test model-fit-order "the order of the levels does not matter" -body {
    lassign [model::fit {{0.95 2.112} {0.70 1.872} {0.825 1.992}}] pedestal gain
    list [format %.4f $pedestal] [format %.4f $gain]
} -result {1.2000 0.9600}

test model-fit-same "levels that do not differ fail" -body {
    model::fit {{0.8 1.9} {0.8 1.91}}
} -returnCodes error -match glob -result "*do not differ*"

test model-fit-one "one level fails" -body {
    model::fit {{0.8 1.9}}
} -returnCodes error -match glob -result "*needs two levels*"

test model-fit-falling "a falling read, as from swapped levels, fails" -body {
    model::fit {{0.70 2.112} {0.95 1.872}}
} -returnCodes error -match glob -result "*not positive*"

test model-fit-garbled "a level that is not a number fails" -body {
    model::fit {{0.70 1.872} {0,95 2.112}}
} -returnCodes error -match glob -result "*not a number*"

# read line: cells hold 0.70, 0.825, 0.95 in turn on a common bowed read curve
proc bowed {store} {
    expr {1.20 + 0.96 * $store - 0.05 * ($store - 0.825) * ($store - 0.825)}
}

proc held {} {
    set stores {}
    for {set k 0} {$k < 16} {incr k} { lappend stores [lindex {0.70 0.825 0.95} [expr {$k % 3}]] }
    return $stores
}

test model-read-line-bow "the bow of a common read curve gives every cell the same offset" -body {
    set stores [held]
    lassign [model::read_line $stores [lmap store $stores {bowed $store}] 3] gain offsets
    list [near $gain 0.96 1e-9] [expr {[tcl::mathfunc::max {*}$offsets] - [tcl::mathfunc::min {*}$offsets] < 1e-9}]
} -result {1 1}

test model-read-line-cell "a cell reading 2 mV high has an offset 2 mV above the rest of its group" -body {
    set stores [held]
    set reads [lmap store $stores {bowed $store}]
    lset reads 4 [expr {[lindex $reads 4] + 0.002}]
    lassign [model::read_line $stores $reads 3] gain offsets
    list [format %.4f [expr {1e3 * ([lindex $offsets 4] - [lindex $offsets 1])}]] \
        [format %.4f [expr {1e3 * ([lindex $offsets 7] - [lindex $offsets 1])}]]
} -result {2.0000 0.0000}

test model-read-line-short "a deck with fewer cells fails" -body {
    model::read_line {0.7 0.8} {1.9 2.0} 2
} -returnCodes error -match glob -result "*16 cells*"

# transfer: storage node 5 mV + 1.03 v, read 0.96 s + 1.2
proc transfer_case {extra} {
    set levels {0.70 0.825 0.95}
    set stores [lmap level $levels {lrepeat 16 [expr {0.005 + 1.03 * $level}]}]
    set held {}
    for {set k 0} {$k < 16} {incr k} { lappend held [lindex $stores [expr {$k % 3}] $k] }
    set reads [lmap store $held {expr {1.2 + 0.96 * $store}}]
    lset reads 9 [expr {[lindex $reads 9] + $extra}]
    dict get [model::transfer $levels $stores $held $reads] cells
}

test model-transfer "pedestal and gain compose the sampling and read lines" -body {
    lassign [lindex [transfer_case 0] 0] pedestal gain
    list [format %.5f $pedestal] [format %.5f $gain]
} -result {1.20480 0.98880}

test model-transfer-cell "a cell reading 3 mV high gets a pedestal 3 mV higher" -body {
    set cells [transfer_case 0.003]
    format %.5f [expr {[lindex $cells 9 0] - [lindex $cells 0 0]}]
} -result 0.00300

test model-transfer-count "levels and sets of reads must match" -body {
    model::fit_cells {0.70 0.95} [list [lrepeat 16 0.7]]
} -returnCodes error -match glob -result "*2 levels but 1*"

# strobe timing
test model-offsets "each cell samples 405 + 2 k ps after its edge" -body {
    set offsets [model::sampling_offsets [waves::load [file join $cases model_timing_good.txt]] 1.2 2]
    list [format %.1f [lindex $offsets 0]] [format %.1f [lindex $offsets 15]]
} -result {405.0 435.0}

test model-strobes-order "twenty strobes in time order, strobe n on cell n mod 16" -body {
    set strobes [model::strobes [waves::load [file join $cases model_timing_good.txt]] 1.2]
    list [llength $strobes] [lindex $strobes 16 1] [format %.2f [expr {[lindex $strobes 16 0] * 1e9}]]
} -result {20 0 19.30}

test model-offsets-late "the offsets need two strobes after the last one used" -body {
    model::sampling_offsets [waves::load [file join $cases model_timing_good.txt]] 1.2 3
} -returnCodes error -match glob -result "*20 strobes rose*"

test model-offsets-swapped "swapped strobe polarities fail" -body {
    set data [waves::load [file join $cases model_timing_good.txt]]
    set columns [dict get $data columns]
    set strb [dict get $columns v(strb3)]
    dict set columns v(strb3) [dict get $columns v(strbb3)]
    dict set columns v(strbb3) $strb
    dict set data columns $columns
    model::sampling_offsets $data 1.2 2
} -returnCodes error -match glob -result "*expected cell*"

test model-offsets-out-of-turn "two strobes swapped in the ring fail, in either order" -body {
    set data [waves::load [file join $cases model_timing_good.txt]]
    set columns [dict get $data columns]
    foreach name {strb strbb} {
        set column [dict get $columns v(${name}5)]
        dict set columns v(${name}5) [dict get $columns v(${name}6)]
        dict set columns v(${name}6) $column
    }
    dict set data columns $columns
    list [catch {model::sampling_offsets $data 1.2 2} message] $message
} -result {1 {strobe 5 rose on cell 6, expected cell 5}}

test model-offsets-missing "a table without a strobe fails" -body {
    set data [waves::load [file join $cases model_timing_good.txt]]
    dict unset data columns v(strb7)
    model::sampling_offsets $data 1.2 2
} -returnCodes error -match glob -result "*no column v(strb7)*"

test model-offsets-absent "a missing timing file fails" -body {
    waves::load [file join $cases model_timing_absent.txt]
} -returnCodes error -match glob -result "*no such file*"

test model-crossings "both directions, or the rises alone" -body {
    set data [dict create columns {time 0 v(a) 1} rows {{0 0.0} {1 1.0} {2 0.0} {3 1.0}}]
    list [model::crossings $data v(a) 0.25] [model::crossings $data v(a) 0.25 rise]
} -result {{0.25 1.75 2.25} {0.25 2.25}}

# droop
proc hold {slope} {
    dict create columns {time 0 v(a) 1 v(b) 2} rows [list {0 0.95 0.70} [list 500e-9 [expr {0.95 - $slope * 500e-9}] [expr {0.70 + $slope * 500e-9}]]]
}

test model-droop "a level falling 1 mV in 500 ns droops 2000 V/s, a rising one -2000" -body {
    lmap rate [model::droop_rates [hold 2000] {v(a) v(b)} 0 500e-9] {format %.1f $rate}
} -result {2000.0 -2000.0}

# read slots
test model-slots "out at 45 ns of each slot" -body {
    set reads [model::slot_reads [waves::load [file join $cases model_slots_good.txt]] 10e-9 50e-9 45e-9 4]
    lmap read $reads {format %.4f $read}
} -result {1.9000 1.9500 2.0000 2.0500}

test model-settle "a 5 ns exponential settles in 5 ns" -body {
    set tau [model::settle_time [waves::load [file join $cases model_slots_good.txt]] 10e-9 50e-9 6e-9 45e-9 4]
    near $tau 5e-9 0.05e-9
} -result 1

test model-slots-late "a slot after the end of the waves fails" -body {
    model::slot_reads [waves::load [file join $cases model_slots_good.txt]] 10e-9 50e-9 45e-9 5
} -returnCodes error -match glob -result "*outside the waves*"

# model testbench output
test model-read-good "two captures of sixteen reads" -body {
    set reads [model::read_model [file join $cases model_reads_good.txt]]
    list [dict size $reads] [format %.4f [lindex [dict get $reads 1] 15]]
} -result {2 2.0015}

test model-read-garbled "a garbled read fails" -body {
    model::read_model [file join $cases model_reads_garbled.txt]
} -returnCodes error -match glob -result "*garbled read*"

test model-read-short "a capture with fifteen reads fails" -body {
    model::read_model [file join $cases model_reads_short.txt]
} -returnCodes error -match glob -result "*15 reads*"

test model-read-absent "a missing output fails" -body {
    model::read_model [file join $cases model_reads_absent.txt]
} -returnCodes error -match glob -result "*cannot read*"

# comparison with the channel: level steps at 10.5, 20.5 and 30.5 ns, cell k sampling at 1 + 2 k ns
proc level_steps {} {
    list {0 0.70} {10.5e-9 0.825} {20.5e-9 0.95} {30.5e-9 0.70}
}

proc instants {} {
    lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {(1 + 2 * $k) * 1e-9}}
}

test model-level-at "the input level at a time is the last step at or before it" -body {
    list [model::level_at [level_steps] 10.4e-9] [model::level_at [level_steps] 10.5e-9] [model::level_at [level_steps] 35e-9]
} -result {0.70 0.825 0.70}

test model-level-at-early "a time before the input starts fails" -body {
    model::level_at {{1e-9 0.70}} 0.5e-9
} -returnCodes error -match glob -result "*before the input starts*"

test model-settled "a cell counts when no step lies from 2 ns before to 1.1 ns after its instant" -body {
    lmap pair [model::settled_cells [instants] [level_steps] 2e-9 1.1e-9] {lindex $pair 0}
} -result {0 1 2 3 4 6 7 8 9 11 12 13 14}

test model-settled-swapped "settle before and after are not interchangeable" -body {
    lmap pair [model::settled_cells [instants] [level_steps] 1.1e-9 2e-9] {lindex $pair 0}
} -result {0 1 2 3 6 7 8 11 12 13}

test model-settled-level "each settled cell carries the level it sampled" -body {
    lmap pair [model::settled_cells [instants] [level_steps] 2e-9 1.1e-9] {lindex $pair 1}
} -result {0.70 0.70 0.70 0.70 0.70 0.825 0.825 0.825 0.825 0.95 0.95 0.95 0.95}

test model-settled-same "a step that keeps the level is no change" -body {
    llength [model::settled_cells [instants] {{0 0.70} {10.5e-9 0.70}} 2e-9 1.1e-9]
} -result 16

test model-settled-garbled "an instant that is not a number fails" -body {
    model::settled_cells {1e-9 x} [level_steps] 2e-9 1.1e-9
} -returnCodes error -match glob -result "*cell 1*not a number*"

proc model_reads {} {
    lmap level {0.70 0.825 0.95} {lrepeat 16 [expr {1.2 + 0.98 * $level}]}
}

proc channel_reads {settled} {
    set reads [lrepeat 16 0.0]
    foreach pair $settled {
        lset reads [lindex $pair 0] [expr {1.2 + 0.98 * [lindex $pair 1]}]
    }
    return $reads
}

test model-compare-cells-worst "the worst settled cell wins, whichever comes first" -body {
    set settled {{1 0.70} {2 0.70} {5 0.825} {6 0.825} {9 0.95} {10 0.95}}
    set first [channel_reads $settled]
    lset first 2 [expr {[lindex $first 2] + 0.002}]
    lset first 9 [expr {[lindex $first 9] - 0.001}]
    set second [channel_reads $settled]
    lset second 2 [expr {[lindex $second 2] + 0.001}]
    lset second 9 [expr {[lindex $second 9] - 0.002}]
    list [lmap value [model::compare_cells {0.70 0.825 0.95} [model_reads] $settled $first 2] {format %.3f $value}] \
        [lmap value [model::compare_cells {0.70 0.825 0.95} [model_reads] $settled $second 2] {format %.3f $value}]
} -result {{2.000 0.700 2.000} {2.000 0.950 9.000}}

test model-compare-cells-unsettled "an unsettled cell does not count, however far off" -body {
    set settled {{1 0.70} {2 0.70} {5 0.825} {6 0.825} {9 0.95} {10 0.95}}
    set reads [channel_reads $settled]
    lset reads 3 2.5
    format %.3f [lindex [model::compare_cells {0.70 0.825 0.95} [model_reads] $settled $reads 2] 0]
} -result 0.000

test model-compare-cells-sign "a model reading low counts as much as one reading high" -body {
    set settled {{1 0.70} {2 0.70} {5 0.825} {6 0.825} {9 0.95} {10 0.95}}
    set reads [channel_reads $settled]
    lset reads 6 [expr {[lindex $reads 6] + 0.003}]
    set low [lindex [model::compare_cells {0.70 0.825 0.95} [model_reads] $settled $reads 2] 0]
    lset reads 6 [expr {[lindex $reads 6] - 0.006}]
    set high [lindex [model::compare_cells {0.70 0.825 0.95} [model_reads] $settled $reads 2] 0]
    list [format %.3f $low] [format %.3f $high]
} -result {3.000 3.000}

test model-compare-cells-few "a level with fewer settled cells than needed fails" -body {
    set settled {{1 0.70} {2 0.70} {5 0.825} {9 0.95} {10 0.95}}
    model::compare_cells {0.70 0.825 0.95} [model_reads] $settled [channel_reads $settled] 2
} -returnCodes error -match glob -result "*1 cells sampled 0.825 V settled, 2 needed*"

test model-compare-cells-count "model reads for another number of levels fail" -body {
    model::compare_cells {0.70 0.825 0.95} [lrange [model_reads] 0 1] {} [lrepeat 16 1.9] 0
} -returnCodes error -match glob -result "*2 sets of model reads for 3 levels*"

test model-compare-cells-short "a channel with fewer reads fails" -body {
    model::compare_cells {0.70 0.825 0.95} [model_reads] {} [lrepeat 15 1.9] 0
} -returnCodes error -match glob -result "*read 15 cells*"

test model-compare-cells-garbled "a read that is not a number fails" -body {
    set settled {{1 0.70} {2 0.70} {5 0.825} {6 0.825} {9 0.95} {10 0.95}}
    set reads [channel_reads $settled]
    lset reads 5 1.9x
    model::compare_cells {0.70 0.825 0.95} [model_reads] $settled $reads 2
} -returnCodes error -match glob -result "*cell 5: not a number*"

# parameter file, read back by the model in icarus
test model-parameters "the model reads the parameter file it is given" -setup {
    set folder [file join [temporaryDirectory] model_parameters]
    file mkdir $folder
} -body {
    set cells {}
    for {set k 0} {$k < 16} {incr k} { lappend cells [list [expr {1.2 + 0.001 * $k}] 0.96 1.1 0.9 0.0 450.0] }
    model::write_parameters [file join $folder params.txt] tt 2.0 2e-9 $cells
    exec iverilog -g2012 -o [file join $folder model_tb] [file join $root model lwb_channel_model.sv] \
        [file join $root model lwb_channel_model_tb.sv]
    exec vvp -n [file join $folder model_tb] +lwb_params=[file join $folder params.txt] \
        +levels=3 > [file join $folder reads.txt]
    set reads [dict get [model::read_model [file join $folder reads.txt]] 0]
    list [format %.4f [lindex $reads 0]] [format %.4f [lindex $reads 15]]
} -cleanup {
    file delete -force $folder
} -result {1.8720 1.8870}

test model-parameters-test "in test mode the model takes the test-mode pedestal and gain" -setup {
    set folder [file join [temporaryDirectory] model_parameters_test]
    file mkdir $folder
} -body {
    set cells {}
    for {set k 0} {$k < 16} {incr k} { lappend cells [list [expr {1.2 + 0.001 * $k}] 0.96 1.1 0.9 0.0 450.0] }
    model::write_parameters [file join $folder params.txt] tt 2.0 2e-9 $cells
    exec iverilog -g2012 -o [file join $folder model_tb] [file join $root model lwb_channel_model.sv] \
        [file join $root model lwb_channel_model_tb.sv]
    exec vvp -n [file join $folder model_tb] +lwb_params=[file join $folder params.txt] \
        +levels=3 +test=1 > [file join $folder reads.txt]
    set reads [model::read_model [file join $folder reads.txt]]
    list [format %.4f [lindex [dict get $reads 0] 0]] [format %.4f [lindex [dict get $reads 2] 15]]
} -cleanup {
    file delete -force $folder
} -result {1.7300 1.9550}

# sweep measurements
source [file join $root tcl model_sweep.tcl]

test model-sweep-onset "a 1 ns rise starting at 250 ps is found at 250 ps" -body {
    set times {-1000.0 0.0 1000.0 2000.0}
    set volts [lmap t $times {expr {$t <= 250 ? 0.70 : ($t >= 1250 ? 0.95 : 0.70 + 0.25 * ($t - 250) / 1000.0)}}]
    lset times 1 500.0
    lset volts 1 [expr {0.70 + 0.25 * 0.25}]
    format %.1f [sweep::onset $times $volts 0.70 0.95]
} -result 250.0

test model-sweep-onset-late "a later rise gives a later onset" -body {
    set early [sweep::onset {0 1000 2000} {0.70 0.80 0.95} 0.70 0.95]
    set late [sweep::onset {0 1000 2000} {0.70 0.75 0.95} 0.70 0.95]
    format %.1f [expr {$late - $early}]
} -result 208.3

test model-sweep-onset-none "samples that never cross the middle fail" -body {
    sweep::onset {0 1000} {0.70 0.80} 0.70 0.95
} -returnCodes error -match glob -result "*never cross*"

test model-sweep-order "the oldest cell follows the stop position" -body {
    list [lrange [sweep::order 3] 0 1] [lindex [sweep::order 3] end]
} -result {{4 5} 3}

test model-sweep-calibrate "reads are referred to the input by each cell's own line" -body {
    lmap value [sweep::calibrate {1.872 2.0} {{1.2 0.96 0 0} {1.1 1.0 0 0}}] {format %.3f $value}
} -result {0.700 0.900}

test model-sweep-parameters "a garbled parameter line fails" -setup {
    set path [makeFile "cell 0 1.2 0.96 1.1 0.9 0 4x0\n" params_garbled.txt]
} -body {
    sweep::parameters $path
} -cleanup {
    removeFile params_garbled.txt
} -returnCodes error -match glob -result "*garbled line*"

test model-sweep-statistics "mean and sigma of a known set, in either order" -body {
    set first [sweep::statistics {1.0 3.0 5.0}]
    set second [sweep::statistics {5.0 1.0 3.0}]
    list [format %.4f [dict get $first sigma]] [dict get $first max] [dict get $second max] [dict get $second min]
} -result {1.6330 5.0 5.0 1.0}

cleanupTests
