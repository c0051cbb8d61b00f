# writes the synthetic model bench inputs into tests/cases or a given folder: tclsh tests/cases/model_cases.tcl ?folder?
#
# model_timing_good.txt is a strobe table as a capture deck writes it: a 500 MHz clock crossing 0.6 V
# on every whole ns, twenty strobes, strobe n on cell k = n mod 16 rising 0.3 ns after edge 3 + n and
# falling 0.4 + 0.002 k ns after edge 5 + n, its complement 10 ps later, so that cell k samples
# 405 + 2 k ps after an edge. model_slots_good.txt is out
# through four read slots from 10 ns: 2.0 V while pre is high, then a 5 ns exponential toward 1.9 +
# 0.05 k V from 6 ns into slot k. model_reads_*.txt are outputs of the model testbench.

set folder [file dirname [info script]]
if {$argc > 0} {
    set folder [lindex $argv 0]
}
file mkdir $folder

proc table {path header rows} {
    set handle [open $path w]
    puts $handle $header
    foreach row $rows {
        puts $handle [join [lmap value $row {format %.7g $value}] " "]
    }
    close $handle
}

# a logic level with 50 ps linear edges at the given change times
proc logic {t changes initial} {
    set level $initial
    foreach change $changes {
        set start [expr {$change - 0.025}]
        set end [expr {$change + 0.025}]
        if {$t >= $end} {
            set level [expr {1 - $level}]
        } elseif {$t > $start} {
            set fraction [expr {($t - $start) / 0.05}]
            return [expr {$level ? 1 - $fraction : $fraction}]
        }
    }
    return $level
}

# timing
set header {time v(clkp)}
for {set k 0} {$k < 16} {incr k} { lappend header v(strb$k) }
for {set k 0} {$k < 16} {incr k} { lappend header v(strbb$k) }
set edges {}
for {set edge 1} {$edge <= 26} {incr edge} { lappend edges $edge }

# rows at the ends and middle of every edge, and every 0.5 ns, which is all that linear edges need
set times {}
for {set t 0} {$t <= 54} {incr t} { lappend times [expr {$t * 0.5}] }
set changes $edges
for {set k 0} {$k < 16} {incr k} { set pulses($k) {} }
for {set n 0} {$n < 20} {incr n} {
    set k [expr {$n % 16}]
    set rise [expr {3 + $n + 0.3}]
    set fall [expr {5 + $n + 0.4 + 0.002 * $k}]
    lappend pulses($k) $rise $fall
    lappend changes $rise $fall [expr {$rise + 0.01}] [expr {$fall + 0.01}]
}
foreach change $changes {
    lappend times [expr {$change - 0.025}] $change [expr {$change + 0.025}]
}
set rows {}
foreach t [lsort -real -unique [lmap t $times {format %.4f $t}]] {
    set row [list [expr {$t * 1e-9}] [expr {1.2 * [logic $t $edges 0]}]]
    set bar {}
    for {set k 0} {$k < 16} {incr k} {
        lappend row [expr {1.2 * [logic $t $pulses($k) 0]}]
        lappend bar [expr {1.2 * [logic $t [lmap change $pulses($k) {expr {$change + 0.01}}] 1]}]
    }
    lappend rows [concat $row $bar]
}
table [file join $folder model_timing_good.txt] $header $rows

# read slots
set rows {}
for {set step 0} {$step <= 2100} {incr step} {
    set t [expr {$step * 0.1}]
    set out 2.0
    set k [expr {int(floor(($t - 10) / 50))}]
    if {$k >= 0 && $k < 4} {
        set into [expr {$t - 10 - 50 * $k}]
        if {$into > 6} {
            set target [expr {1.9 + 0.05 * $k}]
            set out [expr {$target + (2.0 - $target) * exp(-($into - 6) / 5.0)}]
        }
    }
    lappend rows [list [expr {$t * 1e-9}] $out]
}
table [file join $folder model_slots_good.txt] {time v(out)} $rows

# model testbench outputs
set good {}
foreach capture {0 1} {
    lappend good "pos $capture 0"
    for {set cell 0} {$cell < 16} {incr cell} {
        lappend good [format "read %d %d %.7f" $capture $cell [expr {1.88 + 0.12 * $capture + 0.0001 * $cell}]]
    }
}
set handle [open [file join $folder model_reads_good.txt] w]
puts $handle [join $good \n]
close $handle

set handle [open [file join $folder model_reads_garbled.txt] w]
puts $handle [join [lreplace $good 5 5 "read 0 4 1.88O4"] \n]
close $handle

set handle [open [file join $folder model_reads_short.txt] w]
puts $handle [join [lrange $good 0 end-1] \n]
close $handle
