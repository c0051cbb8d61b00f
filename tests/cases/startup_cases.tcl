# writes the synthetic start-up bench outputs into tests/cases or a given folder: tclsh tests/cases/startup_cases.tcl ?folder?
#
# The supply ramps linearly to 3.3 V, in 200 ns for the fast trace and in 100 us for the slow one, so
# the 90% point is at 180 ns and at 90 us. The bias stays partly started until its wake-up time and
# then sits exactly on the conducting state of the reference.

set folder [file dirname [info script]]
if {$argc > 0} {
    set folder [lindex $argv 0]
}

set final 3.3

# conducting state: vbn vbp i_diode i_source
proc conducting {supply} {
    set diode [expr {10e-6 + 0.5e-6 * ($supply - 3.3)}]
    list [expr {0.8 + 0.01 * ($supply - 3.3)}] [expr {$supply - 0.95}] $diode [expr {0.98 * $diode}]
}

proc partly_started {supply} {
    lassign [conducting $supply] vbn vbp diode source
    list [expr {$vbn / 2}] $supply [expr {$diode / 2}] [expr {$source / 2}]
}

proc dead {supply} {
    list 1e-3 $supply 1e-12 1e-12
}

proc lines {rows} {
    set result {}
    foreach row $rows {
        set line {}
        foreach value $row {
            lappend line [format %.9e $value]
        }
        lappend result [join $line]
    }
    return $result
}

# dc sweep from 3.4 down to 2.6 V
proc reference {} {
    set rows {}
    for {set step 340} {$step >= 260} {incr step -1} {
        set supply [expr {$step / 100.0}]
        lappend rows [concat $supply [conducting $supply]]
    }
    lines $rows
}

# times and wake-up in ns, state before wake-up from the named proc
proc trace {ramp times wake {before partly_started}} {
    global final
    set rows {}
    foreach time $times {
        set supply [expr {$final * min(1.0, double($time) / $ramp)}]
        if {$wake ne "never" && $time >= $wake} {
            set bias [conducting $supply]
        } else {
            set bias [$before $supply]
        }
        lappend rows [concat [expr {$time * 1e-9}] $supply $bias]
    }
    lines $rows
}

proc write_case {case name lines} {
    global folder
    if {$name eq "ref"} {
        set header {v-sweep v(vbn) v(vbp) i_diode i_source}
    } else {
        set header {time v(vddhv) v(vbn) v(vbp) i_diode i_source}
    }
    set directory [file join $folder startup_$case]
    file mkdir $directory
    set handle [open [file join $directory startup_$name.txt] w]
    puts $handle $header
    puts $handle [join $lines \n]
    close $handle
}

# time steps
set fast_times {}
for {set time 0} {$time <= 5200} {incr time 10} {
    lappend fast_times $time
}
set slow_times {}
for {set time 0} {$time < 85000} {incr time 1000} {
    lappend slow_times $time
}
for {set time 85000} {$time <= 105200} {incr time 50} {
    lappend slow_times $time
}

set reference [reference]
set fast [trace 200 $fast_times 980]
set slow [trace 100000 $slow_times 90300]

# fast settles 0.8 us after 90%, slow 0.3 us
write_case good ref $reference
write_case good fast $fast
write_case good slow $slow

# slow settles 1.2 us after 90%
write_case slow_worse ref $reference
write_case slow_worse fast $fast
write_case slow_worse slow [trace 100000 $slow_times 91200]

# bias stuck off through the whole fast trace
write_case dead ref $reference
write_case dead fast [trace 200 $fast_times never dead]
write_case dead slow $slow

# one vbn entry of the slow trace loses its exponent digit
set index [lsearch $slow_times 95700]
set row [lindex $slow $index]
lset row 2 [string map {e-01 e-0x} [lindex $row 2]]
write_case garbled ref $reference
write_case garbled fast $fast
write_case garbled slow [lreplace $slow $index $index $row]

# no slow trace, removing one left from an earlier run
write_case missing ref $reference
write_case missing fast $fast
file delete [file join $folder startup_missing startup_slow.txt]
