# measurements of the model bench: per-cell fits, strobe timing, droop, the parameter file and the
# comparison of the model with the transistors

source [file join [file dirname [info script]] waves.tcl]

namespace eval model {
    variable cells 16
}

proc model::column {data name} {
    if {![dict exists [dict get $data columns] $name]} { error "no column $name" }
    dict get [dict get $data columns] $name
}

# index of the last row at or before t
proc model::locate {rows t} {
    set low 0
    set high [expr {[llength $rows] - 1}]
    if {$t < [lindex $rows 0 0] || $t > [lindex $rows end 0]} {
        error "time [format %.4g $t] s lies outside the waves"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] <= $t} { set low $middle } else { set high $middle }
    }
    return $low
}

proc model::value_at {data name t} {
    set column [column $data $name]
    set rows [dict get $data rows]
    set i [locate $rows $t]
    if {$i == [llength $rows] - 1} { return [lindex $rows $i $column] }
    lassign [lindex $rows $i] t0
    lassign [lindex $rows $i+1] t1
    set v0 [lindex $rows $i $column]
    set v1 [lindex $rows $i+1 $column]
    if {$t1 == $t0} { return $v1 }
    expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}
}

# first crossing of a level after a time, rising or falling, by linear interpolation
proc model::crossing {data name level direction after} {
    set column [column $data $name]
    set rows [dict get $data rows]
    set previous {}
    for {set i [locate $rows $after]} {$i < [llength $rows]} {incr i} {
        set row [lindex $rows $i]
        set value [lindex $row $column]
        if {$previous ne {}} {
            lassign $previous t0 v0
            set t1 [lindex $row 0]
            if {($direction eq "rise" && $v0 < $level && $value >= $level)
                || ($direction eq "fall" && $v0 > $level && $value <= $level)} {
                return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($value - $v0)}]
            }
        }
        set previous [list [lindex $row 0] $value]
    }
    error "$name never crosses [format %.3f $level] V ($direction) after [format %.4g $after] s"
}

# every crossing of a level in time order, either direction or rising only
proc model::crossings {data name level {direction either}} {
    set column [column $data $name]
    set found {}
    set previous {}
    foreach row [dict get $data rows] {
        set value [lindex $row $column]
        if {$previous ne {}} {
            lassign $previous t0 v0
            if {$direction eq "rise" ? ($v0 < $level && $value >= $level) : (($v0 < $level) != ($value < $level))} {
                set t1 [lindex $row 0]
                lappend found [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($value - $v0)}]
            }
        }
        set previous [list [lindex $row 0] $value]
    }
    return $found
}

# out at the read instant of each slot
proc model::slot_reads {data first slot read_at count} {
    set reads {}
    for {set k 0} {$k < $count} {incr k} {
        lappend reads [value_at $data v(out) [expr {$first + $k * $slot + $read_at}]]
    }
    return $reads
}

# least-squares line through {level read} pairs of one cell
proc model::fit {pairs} {
    set n [llength $pairs]
    if {$n < 2} { error "a cell fit needs two levels, got $n" }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach pair $pairs {
        lassign $pair x y
        if {![string is double -strict $x] || ![string is double -strict $y]} { error "not a number in $pair" }
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set spread [expr {$n * $sxx - $sx * $sx}]
    if {$spread <= 1e-12} { error "the levels of a cell fit do not differ" }
    set gain [expr {($n * $sxy - $sx * $sy) / $spread}]
    if {$gain <= 0} { error "read gain $gain is not positive" }
    list [expr {($sy - $gain * $sx) / $n}] $gain
}

# per cell {pedestal gain} from the levels and, for each level, the reads of every cell
proc model::fit_cells {levels reads} {
    variable cells
    if {[llength $levels] != [llength $reads]} { error "[llength $levels] levels but [llength $reads] sets of reads" }
    set result {}
    for {set cell 0} {$cell < $cells} {incr cell} {
        set pairs {}
        foreach level $levels set $reads {
            if {[llength $set] != $cells} { error "a set of reads holds [llength $set] cells" }
            lappend pairs [list $level [lindex $set $cell]]
        }
        lappend result [fit $pairs]
    }
    return $result
}

# read transfer of one deck in which the cells hold a few known levels in turn (cell k the level k mod
# n): a line through the mean of each group, and each cell's offset from its own group's mean, so that
# the bow of the read path does not pass into the offsets of the cells read at the middle level
proc model::read_line {stores reads groups} {
    variable cells
    if {[llength $stores] != $cells || [llength $reads] != $cells} { error "a read deck holds $cells cells" }
    if {$groups < 2} { error "a read line needs two groups of levels" }
    set means {}
    for {set group 0} {$group < $groups} {incr group} {
        set sum_store 0.0
        set sum_read 0.0
        set count 0
        for {set k $group} {$k < $cells} {incr k $groups} {
            set sum_store [expr {$sum_store + [lindex $stores $k]}]
            set sum_read [expr {$sum_read + [lindex $reads $k]}]
            incr count
        }
        lappend means [list [expr {$sum_store / $count}] [expr {$sum_read / $count}]]
    }
    lassign [fit $means] intercept gain
    set offsets {}
    for {set k 0} {$k < $cells} {incr k} {
        lassign [lindex $means [expr {$k % $groups}]] store read
        lappend offsets [expr {$intercept + [lindex $reads $k] - $read - $gain * ([lindex $stores $k] - $store)}]
    }
    list $gain $offsets
}

# per-cell pedestal and gain from the input levels to OUT: the storage node of every cell at each test
# level, and one read deck whose cells hold known storage levels
proc model::transfer {levels stores held reads} {
    set sampling [fit_cells $levels $stores]
    lassign [read_line $held $reads [llength $levels]] read_gain offsets
    set result {}
    foreach cell $sampling offset $offsets {
        lassign $cell base slope
        lappend result [list [expr {$offset + $read_gain * $base}] [expr {$read_gain * $slope}]]
    }
    dict create cells $result read_gain $read_gain
}

# strobe rises at half supply in time order, as {time cell}. strobes are numbered in the order in
# which they rise after reset, and strobe n must rise on cell n mod 16.
proc model::strobes {data vdd} {
    variable cells
    set half [expr {$vdd / 2.0}]
    set strobes {}
    for {set cell 0} {$cell < $cells} {incr cell} {
        foreach t [crossings $data v(strb$cell) $half rise] {
            lappend strobes [list $t $cell]
        }
    }
    set strobes [lsort -real -index 0 $strobes]
    set number 0
    foreach strobe $strobes {
        if {[lindex $strobe 1] != $number % $cells} {
            error "strobe $number rose on cell [lindex $strobe 1], expected cell [expr {$number % $cells}]"
        }
        incr number
    }
    return $strobes
}

# sampling instant of each cell after its clock edge: the mean of the strb fall and the strbb rise at
# half supply, against the last clock crossing before it. the instants are taken from strobes first to
# first + 15, so that the first strobes after run and the last two of a stop can be left out.
proc model::sampling_offsets {data vdd first} {
    variable cells
    set half [expr {$vdd / 2.0}]
    set strobes [strobes $data $vdd]
    if {[llength $strobes] < $first + $cells + 2} {
        error "[llength $strobes] strobes rose, strobes $first to [expr {$first + $cells - 1}] and two after them needed"
    }
    set edges [crossings $data v(clkp) $half]
    set offsets [lrepeat $cells {}]
    foreach strobe [lrange $strobes $first [expr {$first + $cells - 1}]] {
        lassign $strobe rise cell
        set fall [crossing $data v(strb$cell) $half fall $rise]
        set open [crossing $data v(strbb$cell) $half rise $rise]
        set instant [expr {($fall + $open) / 2.0}]
        set edge {}
        foreach t $edges {
            if {$t <= $instant} { set edge $t }
        }
        if {$edge eq {}} { error "cell $cell samples before the first clock edge" }
        lset offsets $cell [expr {($instant - $edge) * 1e12}]
    }
    return $offsets
}

# level change of each storage node over a hold, in volts a second, positive when the level falls
proc model::droop_rates {data stores from to} {
    set rates {}
    foreach store $stores {
        lappend rates [expr {([value_at $data $store $from] - [value_at $data $store $to]) / ($to - $from)}]
    }
    return $rates
}

# time constant of the read settling: the time from ren rising until out comes within 1% of its read
# value, over ln 100, worst slot. a first-order model through that point matches out at the read.
proc model::settle_time {data first slot ren_at read_at count} {
    set worst 0.0
    for {set k 0} {$k < $count} {incr k} {
        set start [expr {$first + $k * $slot + $ren_at}]
        set before [value_at $data v(out) $start]
        set after [value_at $data v(out) [expr {$first + $k * $slot + $read_at}]]
        if {abs($after - $before) < 0.02} continue
        set level [expr {$before + 0.99 * ($after - $before)}]
        set direction [expr {$after > $before ? "rise" : "fall"}]
        set worst [expr {max($worst, ([crossing $data v(out) $level $direction $start] - $start) / log(100.0))}]
    }
    if {$worst <= 0} { error "out moves by less than 20 mV in every slot" }
    return $worst
}

proc model::write_parameters {path corner precharge settle cells} {
    set handle [open $path w]
    puts $handle "# lwb_channel_model parameters at $corner, written by tcl/model_bench.tcl"
    puts $handle "# cell index, normal-mode pedestal (V) and gain, test-mode pedestal (V) and gain,"
    puts $handle "# droop (V/s, positive falling), sampling offset (ps)"
    puts $handle [format "precharge_v %.6f" $precharge]
    puts $handle [format "settle_ps %.1f" [expr {$settle * 1e12}]]
    set index 0
    foreach cell $cells {
        lassign $cell pedestal gain test_pedestal test_gain droop offset
        puts $handle [format "cell %d %.6f %.6f %.6f %.6f %.5g %.2f" $index $pedestal $gain $test_pedestal $test_gain $droop $offset]
        incr index
    }
    close $handle
}

# "read capture cell volts" lines of the model testbench, as a dict of capture to list of reads
proc model::read_model {path} {
    variable cells
    if {![file readable $path]} { error "cannot read $path" }
    set handle [open $path]
    set reads {}
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        if {[lindex $line 0] ne "read"} continue
        if {[llength $line] != 4 || ![string is integer -strict [lindex $line 1]]
            || ![string is integer -strict [lindex $line 2]] || ![string is double -strict [lindex $line 3]]} {
            close $handle
            error "$path line $number: garbled read '$line'"
        }
        lassign $line - capture cell value
        if {$cell != [llength [expr {[dict exists $reads $capture] ? [dict get $reads $capture] : {}}]]} {
            close $handle
            error "$path line $number: cell $cell out of order"
        }
        dict lappend reads $capture $value
    }
    close $handle
    if {[dict size $reads] == 0} { error "$path holds no reads" }
    dict for {capture values} $reads {
        if {[llength $values] != $cells} { error "$path: capture $capture holds [llength $values] reads" }
    }
    return $reads
}

# input level at a time, from {time volts} steps in time order, the first one the level from the start
proc model::level_at {steps t} {
    if {$t < [lindex $steps 0 0]} { error "time [format %.4g $t] s lies before the input starts" }
    set level {}
    foreach step $steps {
        if {[lindex $step 0] <= $t} { set level [lindex $step 1] }
    }
    return $level
}

# cells whose input stayed at one level from settle before their sampling instant until after it, as
# {cell volts}. a cell needs the bus settled when it samples, and its neighbour, whose switch opens a
# sampling interval later, must still see the same level, or its charge moves the cell through the
# coupling between the two storage nodes.
proc model::settled_cells {instants steps settle after} {
    set settled {}
    set cell 0
    foreach t $instants {
        if {![string is double -strict $t]} { error "cell $cell: sampling instant '$t' is not a number" }
        set level [level_at $steps $t]
        set steady 1
        set before [lindex $steps 0 1]
        foreach step [lrange $steps 1 end] {
            lassign $step change volts
            if {$change > $t - $settle && $change < $t + $after && $volts != $before} { set steady 0 }
            set before $volts
        }
        if {$steady} { lappend settled [list $cell $level] }
        incr cell
    }
    return $settled
}

# worst |model - transistor| over the settled cells, as {mV volts cell}. model holds the model's
# sixteen reads for each of the levels, transistor the sixteen reads of the channel, and every level
# must have at least count settled cells.
proc model::compare_cells {levels model settled transistor count} {
    variable cells
    if {[llength $model] != [llength $levels]} { error "[llength $model] sets of model reads for [llength $levels] levels" }
    if {[llength $transistor] != $cells} { error "the channel read [llength $transistor] cells" }
    foreach level $levels {
        set found [llength [lsearch -all -real -index 1 $settled $level]]
        if {$found < $count} { error "$found cells sampled $level V settled, $count needed" }
    }
    set worst -1.0
    set where {}
    foreach pair $settled {
        lassign $pair cell level
        set index [lsearch -real $levels $level]
        if {$index < 0} { error "cell $cell sampled $level V, which the model did not run" }
        set a [lindex $model $index $cell]
        set b [lindex $transistor $cell]
        if {![string is double -strict $a] || ![string is double -strict $b]} { error "cell $cell: not a number" }
        set error [expr {abs($a - $b)}]
        if {$error > $worst} {
            set worst $error
            set where [list $level $cell]
        }
    }
    list [expr {$worst * 1e3}] {*}$where
}
