#!/usr/bin/env tclsh
# records too long for ci, through the model with the parameters of a model bench run: linearity of
# every cell over the span, and sipm-like pulses at random start phases (make model-sweep)

source [file join [file dirname [info script]] model_fit.tcl]

namespace eval sweep {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable levels 101
    variable pulses 1000
    variable seed 7
    variable low 0.70
    variable high 0.95
}

# per cell {pedestal gain droop offset} of normal mode, in which the records run, from a parameter file
proc sweep::parameters {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set handle [open $path]
    set cells {}
    while {[gets $handle line] >= 0} {
        if {[lindex $line 0] ne "cell"} continue
        if {[llength $line] != 8} {
            close $handle
            error "$path: garbled line '$line'"
        }
        foreach value [lrange $line 1 end] {
            if {![string is double -strict $value]} {
                close $handle
                error "$path: garbled line '$line'"
            }
        }
        if {[lindex $line 1] != [llength $cells]} {
            close $handle
            error "$path: cell [lindex $line 1] out of order"
        }
        lassign [lrange $line 2 end] pedestal gain - - droop offset
        lappend cells [list $pedestal $gain $droop $offset]
    }
    close $handle
    if {[llength $cells] != $model::cells} { error "$path holds [llength $cells] cells" }
    return $cells
}

# "level n volts" and "pulse n pos onset_ps" lines, each followed by its sixteen reads
proc sweep::captures {path kind} {
    set reads [model::read_model $path]
    set handle [open $path]
    set result {}
    while {[gets $handle line] >= 0} {
        if {[lindex $line 0] ne $kind} continue
        set fields [lrange $line 1 end]
        foreach field $fields {
            if {![string is double -strict $field]} {
                close $handle
                error "$path: garbled line '$line'"
            }
        }
        set number [lindex $fields 0]
        if {![dict exists $reads $number]} {
            close $handle
            error "$path: $kind $number has no reads"
        }
        lappend result [list {*}[lrange $fields 1 end] [dict get $reads $number]]
    }
    close $handle
    if {$result eq {}} { error "$path holds no $kind lines" }
    return $result
}

# reads referred to the input with each cell's own pedestal and gain
proc sweep::calibrate {reads cells} {
    lmap read $reads cell $cells {
        lassign $cell pedestal gain
        expr {($read - $pedestal) / $gain}
    }
}

# onset of a 1 ns linear rise from the crossing of the middle of the span, interpolated between the
# samples on either side of it. times are in ps, volts in the order of the times.
proc sweep::onset {times volts low high} {
    set middle [expr {($low + $high) / 2.0}]
    set previous {}
    foreach t $times v $volts {
        if {$previous ne {} && [lindex $previous 1] < $middle && $v >= $middle} {
            lassign $previous t0 v0
            return [expr {$t0 + ($middle - $v0) * ($t - $t0) / ($v - $v0) - 500.0}]
        }
        set previous [list $t $v]
    }
    error "the samples never cross [format %.4f $middle] V"
}

# sample times from the edge on which the newest cell samples, oldest first, and the cells in that order
proc sweep::order {pos} {
    set cells {}
    for {set age 15} {$age >= 0} {incr age -1} {
        lappend cells [expr {($pos - $age + 16) % 16}]
    }
    return $cells
}

proc sweep::linearity {captures cells} {
    set spread 0.0
    set per_cell {}
    foreach capture $captures {
        lassign $capture level reads
        set low [tcl::mathfunc::min {*}$reads]
        set high [tcl::mathfunc::max {*}$reads]
        set spread [expr {max($spread, $high - $low)}]
    }
    set worst 0.0
    set worst_error 0.0
    for {set cell 0} {$cell < 16} {incr cell} {
        set pairs [lmap capture $captures {list [lindex $capture 0] [lindex $capture 1 $cell]}]
        lassign [model::fit $pairs] pedestal gain
        set residuals [lmap pair $pairs {expr {[lindex $pair 1] - $pedestal - $gain * [lindex $pair 0]}}]
        set worst [expr {max($worst, [tcl::mathfunc::max {*}$residuals] - [tcl::mathfunc::min {*}$residuals])}]
        foreach pair $pairs {
            lassign $pair level read
            set estimate [lindex [calibrate [list $read] [list [lindex $cells $cell]]] 0]
            set worst_error [expr {max($worst_error, abs($estimate - $level))}]
        }
    }
    dict create spread_mv [expr {$spread * 1e3}] inl_pp_mv [expr {$worst * 1e3}] calibrated_error_mv [expr {$worst_error * 1e3}]
}

# onset error of every pulse, with nominal sampling instants and with each cell's own offset
proc sweep::timing {captures cells low high} {
    set mean_offset 0.0
    foreach cell $cells { set mean_offset [expr {$mean_offset + [lindex $cell 3] / 16.0}] }
    set rows {}
    foreach capture $captures {
        lassign $capture pos onset reads
        set order [order $pos]
        set volts [calibrate [lmap cell $order {lindex $reads $cell}] [lmap cell $order {lindex $cells $cell}]]
        set nominal {}
        set own {}
        set age 15
        foreach cell $order {
            lappend nominal [expr {-1000.0 * $age + $mean_offset}]
            lappend own [expr {-1000.0 * $age + [lindex $cells $cell 3]}]
            incr age -1
        }
        set true [expr {$onset}]
        lappend rows [list [expr {fmod($onset + 100000.0, 1000.0)}] \
            [expr {[onset $nominal $volts $low $high] - $true}] [expr {[onset $own $volts $low $high] - $true}] \
            [expr {([tcl::mathfunc::max {*}$volts] - $high) * 1e3}]]
    }
    return $rows
}

proc sweep::statistics {values} {
    set n [llength $values]
    if {$n == 0} { error "no values" }
    set sum 0.0
    set squares 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
        set squares [expr {$squares + $value * $value}]
    }
    set mean [expr {$sum / $n}]
    dict create mean $mean rms [expr {sqrt($squares / $n)}] \
        sigma [expr {sqrt(max(0.0, $squares / $n - $mean * $mean))}] \
        min [tcl::mathfunc::min {*}$values] max [tcl::mathfunc::max {*}$values]
}

proc sweep::simulate {folder sources arguments output} {
    if {[catch {exec iverilog -g2012 -o [file join $folder sweep_tb] {*}$sources 2>@1} message]} {
        error "iverilog failed: $message"
    }
    if {[catch {exec vvp -n [file join $folder sweep_tb] {*}$arguments > $output 2>@1} message]} {
        error "the model sweep failed: $message"
    }
}

proc sweep::main {parameters folder doc} {
    variable root
    variable levels
    variable pulses
    variable seed
    variable low
    variable high

    set cells [parameters $parameters]
    file mkdir $folder
    set sources [list [file join $root model lwb_channel_model.sv] [file join $root model lwb_channel_model_tb.sv]]
    set linear_file [file join $folder linearity.txt]
    set pulse_file [file join $folder pulses.txt]
    set start [clock milliseconds]
    simulate $folder $sources [list +lwb_params=$parameters +levels=$levels] $linear_file
    simulate $folder $sources [list +lwb_params=$parameters +pulses=$pulses +seed=$seed] $pulse_file
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set linear_captures [captures $linear_file level]
    set linear [linearity $linear_captures $cells]
    set rows [timing [captures $pulse_file pulse] $cells $low $high]
    set nominal [statistics [lmap row $rows {lindex $row 1}]]
    set own [statistics [lmap row $rows {lindex $row 2}]]
    set peak [statistics [lmap row $rows {lindex $row 3}]]

    # plot data
    set handle [open [file join $folder linearity.dat] w]
    foreach capture $linear_captures {
        lassign $capture level reads
        set mean [expr {[tcl::mathfunc::double [::tcl::mathop::+ {*}$reads]] / 16.0}]
        puts $handle [join [list [format %.5f $level] {*}[lmap read $reads {format %.4f [expr {($read - $mean) * 1e3}]}]] " "]
    }
    close $handle
    set handle [open [file join $folder timing.dat] w]
    foreach row $rows {
        puts $handle [join [lmap value $row {format %.3f $value}] " "]
    }
    close $handle
    set script [open [file join $folder plots.gp] w]
    puts $script [string map [list @folder@ $folder @doc@ $doc] {
set terminal pngcairo size 640,400 font ",10"
set grid
set key outside right
set output "@doc@/model_linearity.png"
set xlabel "input level (V)"
set ylabel "read minus the mean of the 16 cells (mV)"
plot for [k=2:17] "@folder@/linearity.dat" using 1:k with lines title sprintf("cell %d", k-2)
set output "@doc@/model_pulse_timing.png"
set key inside top right
set xlabel "pulse onset after a sampling edge (ps)"
set ylabel "onset error (ps)"
plot "@folder@/timing.dat" using 1:2 with points pt 7 ps 0.3 title "nominal 1 ns sampling", \
     "@folder@/timing.dat" using 1:3 with points pt 7 ps 0.3 title "each cell's own offset"
}]
    close $script
    if {[catch {exec gnuplot [file join $folder plots.gp] 2>@1} message]} { error "gnuplot failed: $message" }

    dict create linear $linear nominal $nominal own $own peak $peak captures [llength $rows] \
        levels [llength $linear_captures] seconds $seconds
}

# results file in doc/, generated
proc sweep::report {path result} {
    set handle [open $path w]
    set linear [dict get $result linear]
    set nominal [dict get $result nominal]
    set own [dict get $result own]
    set peak [dict get $result peak]
    puts $handle "<!-- generated by make model-sweep (tcl/model_sweep.tcl), do not edit -->"
    puts $handle "# Model sweep results"
    puts $handle ""
    puts $handle "These records run through the real-number model (model/lwb_channel_model.sv) in Icarus, with"
    puts $handle "the parameters that the model bench wrote at tt in the run that `make model-sweep` starts (extracted"
    puts $handle "array, the other blocks as schematics). They are model figures. The model's transfer is linear"
    puts $handle "by construction, so the linearity record shows the spread between cells and the droop over the"
    puts $handle "reads, and not the transistor INL, which the inl row judges."
    puts $handle ""
    puts $handle "| Record | Figure | Value |"
    puts $handle "|---|---|---|"
    puts $handle [format "| linearity, %d levels from 0.70 to 0.95 V, every cell | raw spread between cells | %.2f mV |" [dict get $result levels] [dict get $linear spread_mv]]
    puts $handle [format "| | worst peak-to-peak residual of a cell after its own line | %.4f mV |" [dict get $linear inl_pp_mv]]
    puts $handle [format "| | worst input error after the per-cell calibration | %.4f mV |" [dict get $linear calibrated_error_mv]]
    puts $handle [format "| %d pulses, random phase and stop position | onset error, nominal 1 ns sampling (mean, sigma) | %.1f ps, %.1f ps |" [dict get $result captures] [dict get $nominal mean] [dict get $nominal sigma]]
    puts $handle [format "| | onset error, nominal sampling (min, max) | %.1f ps, %.1f ps |" [dict get $nominal min] [dict get $nominal max]]
    puts $handle [format "| | onset error, each cell's own offset (mean, sigma) | %.1f ps, %.1f ps |" [dict get $own mean] [dict get $own sigma]]
    puts $handle [format "| | onset error, each cell's own offset (min, max) | %.1f ps, %.1f ps |" [dict get $own min] [dict get $own max]]
    puts $handle [format "| | largest sample below the 0.95 V peak (min, max) | %.1f mV, %.1f mV |" [dict get $peak min] [dict get $peak max]]
    puts $handle ""
    puts $handle "The onset is taken where the samples cross 0.825 V, interpolated between the two samples"
    puts $handle "around it, less 0.5 ns for the 1 ns linear rise. The error against the phase of the onset is the"
    puts $handle "interpolation error of a 1 GS/s record of a 1 ns edge."
    puts $handle ""
    puts $handle {![linearity](model_linearity.png)}
    puts $handle ""
    puts $handle {![pulse timing](model_pulse_timing.png)}
    close $handle
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {$argc != 3} {
        puts stderr "usage: tclsh tcl/model_sweep.tcl PARAMETERS WORK_FOLDER RESULTS_FILE"
        exit 1
    }
    lassign $argv parameters folder results
    if {[catch {
        set result [sweep::main [file normalize $parameters] [file normalize $folder] [file normalize [file dirname $results]]]
        sweep::report $results $result
        set linear [dict get $result linear]
        puts [format "spread_mv = %.3f" [dict get $linear spread_mv]]
        puts [format "inl_pp_mv = %.4f" [dict get $linear inl_pp_mv]]
        puts [format "onset_sigma_nominal_ps = %.2f" [dict get $result nominal sigma]]
        puts [format "onset_sigma_own_ps = %.2f" [dict get $result own sigma]]
        puts [format "icarus_seconds = %.1f" [dict get $result seconds]]
    } message]} {
        puts stderr "model sweep: $message"
        exit 1
    }
}
