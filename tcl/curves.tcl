#!/usr/bin/env tclsh
# datasheet curves from the inl, bandwidth, noise and droop runs of make plots; needs gnuplot

set here [file dirname [file normalize [info script]]]
source [file join $here inl.tcl]
source [file join $here crossed_table.tcl]

namespace eval curves {
    # droop windows of benches/droop.sp: cell, start, stop (s), stored level and bus level
    variable holds {
        {0 13e-9 513e-9 0.70 0.95}
        {1 533e-9 1033e-9 0.95 0.70}
    }
    variable strobe_falls {0 3e-9 1 523e-9}
}

proc curves::number {word} {
    expr {[string is double -strict $word] && ![regexp -nocase {nan|inf} $word]}
}

# wrdata table, a fixed number of plain numbers a row
proc curves::table {path width} {
    if {![file exists $path]} { error "$path: no such file" }
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        if {[llength $words] != $width} {
            error "$path line $number: [llength $words] fields, expected $width"
        }
        foreach word $words {
            if {![number $word]} {
                error "$path line $number: '$word' is not a number"
            }
        }
        lappend rows $words
    }
    if {[llength $rows] < 2} { error "$path: fewer than 2 rows" }
    return $rows
}

# figures a run printed as name = number, the last of each name
proc curves::printed {path names} {
    if {![file exists $path]} { error "$path: no such file" }
    set file [open $path]
    set text [read $file]
    close $file
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && [number $value]} {
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} { error "$path: no figure $name" }
    }
    return $figures
}

# rows sorted by their first column, which must rise strictly
proc curves::ascending {rows what} {
    set rows [lsort -real -index 0 $rows]
    set last ""
    foreach row $rows {
        set x [lindex $row 0]
        if {$last ne "" && $x == $last} { error "$what $x appears twice" }
        set last $x
    }
    return $rows
}

# rows of {hertz real imaginary}: magnitude in dB and the first crossing 3 dB under the lowest frequency
proc curves::bandwidth {rows} {
    set rows [ascending $rows frequency]
    set curve {}
    foreach row $rows {
        lassign $row hertz real imaginary
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude <= 0} { error "no transfer at $hertz Hz" }
        lappend curve [list $hertz [expr {20 * log10($magnitude)}]]
    }
    set level [expr {[lindex $curve 0 1] - 3}]

    # linear in frequency between points, as meas when does
    set previous [lindex $curve 0]
    foreach point [lrange $curve 1 end] {
        lassign $previous f1 g1
        lassign $point f2 g2
        if {($g1 - $level) * ($g2 - $level) <= 0 && $g1 != $g2} {
            set f3db [expr {$f1 + ($f2 - $f1) * ($level - $g1) / ($g2 - $g1)}]
            return [dict create curve $curve f3db $f3db level_db $level lf_db [lindex $curve 0 1]]
        }
        set previous $point
    }
    error "the transfer never falls 3 dB below its value at [lindex $curve 0 0] Hz"
}

# rms of a density in V/sqrt(Hz), taken as a power law between neighbouring points like ngspice's .noise total
proc curves::integrate {rows} {
    set rows [ascending $rows frequency]
    if {[lindex $rows 0 0] <= 0} { error "frequency [lindex $rows 0 0] is not positive" }
    set sum 0.0
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        lassign $previous f1 d1
        lassign $row f2 d2
        if {$d1 < 0 || $d2 < 0} { error "negative density at $f1 or $f2 Hz" }
        set p1 [expr {$d1 * $d1}]
        set p2 [expr {$d2 * $d2}]
        if {$p1 == 0 || $p2 == 0} {
            set sum [expr {$sum + 0.5 * ($p1 + $p2) * ($f2 - $f1)}]
        } else {
            set slope [expr {log($p2 / $p1) / log($f2 / $f1) + 1}]
            if {abs($slope) < 1e-9} {
                set sum [expr {$sum + $p2 * $f2 * log($f2 / $f1)}]
            } else {
                set sum [expr {$sum + $p2 * $f2 * (1 - pow($f1 / $f2, $slope)) / $slope}]
            }
        }
        set previous $row
    }
    return [expr {sqrt($sum)}]
}

# output density referred to the storage node by the channel gain, and its sum with kT/C
proc curves::noise {rows gain ktc_mv} {
    if {$gain <= 0} { error "channel gain $gain is not positive" }
    if {$ktc_mv < 0} { error "kT/C noise $ktc_mv is negative" }
    set density {}
    foreach row $rows {
        lassign $row hertz volts
        lappend density [list $hertz [expr {$volts / $gain}]]
    }
    set read_mv [expr {1e3 * [integrate $density]}]
    dict create density [ascending $density frequency] read_mv $read_mv \
        total_mv [expr {hypot($ktc_mv, $read_mv)}]
}

# rows of {seconds volts} of one held cell: its move from the start value, and the largest over the
# points inside the window, the way meas max and min see them
proc curves::hold {rows start stop} {
    set rows [ascending $rows time]
    if {$start < [lindex $rows 0 0] || $stop > [lindex $rows end 0] || $stop <= $start} {
        error "hold window $start to $stop s lies outside the run"
    }
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[lindex $row 0] >= $start} break
        set previous $row
    }
    lassign $previous t1 v1
    lassign $row t2 v2
    set origin [expr {$v1 + ($v2 - $v1) * ($start - $t1) / ($t2 - $t1)}]

    set curve [list [list $start 0.0]]
    set droop 0.0
    set inside 0
    foreach row $rows {
        lassign $row t v
        if {$t < $start || $t > $stop} continue
        set move [expr {1e3 * ($v - $origin)}]
        lappend curve [list $t $move]
        set droop [expr {max($droop, abs($move))}]
        incr inside
    }
    if {$inside < 2} { error "fewer than 2 points between $start and $stop s" }
    dict create start_v $origin curve $curve droop_mv $droop
}

# the worst of several cells, as {cell droop_mv}
proc curves::worst {cells} {
    if {[llength $cells] == 0} { error "no cell to judge" }
    set worst [lindex $cells 0]
    foreach cell $cells {
        if {[lindex $cell 1] > [lindex $worst 1]} { set worst $cell }
    }
    return $worst
}

# residual of each level after the gain and offset fit, in mV at the input, by level
proc curves::residuals {rows} {
    set fit [inl::fit $rows]
    set points {}
    foreach row $rows residual [dict get $fit residuals] {
        lappend points [list [lindex $row 0] [expr {1e3 * $residual}]]
    }
    dict set fit points [ascending $points level]
    return $fit
}

# a figure from a curve against the one its bench printed
proc curves::agree {what ours printed tolerance} {
    if {abs($ours - $printed) > $tolerance * abs($printed)} {
        error "$what: $ours from the curve, $printed printed by the bench"
    }
}

proc curves::write {path points {format "%.6g %.6g"}} {
    set file [open $path w]
    foreach point $points {
        puts $file [format $format {*}$point]
    }
    close $file
}

# run folder of one bench and corner, and what its array was
proc curves::run {root bench corner} {
    set folder [file join $root build plots_$bench]
    set run [file join $folder spec $bench $corner]
    if {![file isdirectory $run]} { error "$run: no such run, make plots runs it" }
    set netlist [expr {"lwb_array" in [crossed::extracted $folder] ? "extracted array" : "schematic array"}]
    dict create folder $run netlist $netlist
}

proc curves::main {root} {
    variable holds
    variable strobe_falls
    set work [file join $root build plots curves]
    file mkdir $work
    set doc [file join $root doc]
    set summary {}

    # inl residual
    set run [run $root inl tt]
    set fit [residuals [inl::read_table [file join [dict get $run folder] inl.txt]]]
    set printed [printed [file join [dict get $run folder] post.log] inl_pp_mv]
    agree inl_pp_mv [dict get $fit inl_pp_mv] [dict get $printed inl_pp_mv] 1e-3
    write [file join $work inl.txt] [dict get $fit points] "%.5f %.4f"
    set inl [dict create netlist [dict get $run netlist] pp [dict get $fit inl_pp_mv] gain [dict get $fit gain]]
    lappend summary [format "inl tt, %s: %.3f mV peak to peak after the fit, gain %.4f" \
        [dict get $run netlist] [dict get $fit inl_pp_mv] [dict get $fit gain]]

    # bandwidth
    set run [run $root bandwidth tt]
    set transfer [bandwidth [table [file join [dict get $run folder] bandwidth.txt] 3]]
    set printed [printed [file join [dict get $run folder] run.log] f3db_mhz]
    set f3db_mhz [expr {[dict get $transfer f3db] / 1e6}]
    agree f3db_mhz $f3db_mhz [dict get $printed f3db_mhz] 1e-6
    write [file join $work bandwidth.txt] [lmap point [dict get $transfer curve] {
        list [expr {[lindex $point 0] / 1e6}] [lindex $point 1]
    }] "%.6g %.4f"
    set bandwidth [dict create netlist [dict get $run netlist] f3db_mhz $f3db_mhz level [dict get $transfer level_db]]
    lappend summary [format "bandwidth tt, %s: -3 dB at %.1f MHz, %.3f dB at 1 MHz" \
        [dict get $run netlist] $f3db_mhz [dict get $transfer lf_db]]

    # noise
    set run [run $root noise tt]
    set printed [printed [file join [dict get $run folder] run.log] {gain ktc_mv input_noise_mv}]
    set spectrum [noise [table [file join [dict get $run folder] noise.txt] 2] \
        [dict get $printed gain] [dict get $printed ktc_mv]]

    # ngspice sums the integral of each noise source, and the power law over their total differs slightly
    agree input_noise_mv [dict get $spectrum total_mv] [dict get $printed input_noise_mv] 2e-3
    write [file join $work noise.txt] [lmap point [dict get $spectrum density] {
        list [lindex $point 0] [expr {1e9 * [lindex $point 1]}]
    }] "%.6g %.5g"
    set noise [dict merge $spectrum [dict create netlist [dict get $run netlist] ktc_mv [dict get $printed ktc_mv] \
        gain [dict get $printed gain]]]
    lappend summary [format "noise tt, %s: read path %.3f mV and kT/C %.3f mV rms, total %.3f mV (bench %.3f mV)" \
        [dict get $run netlist] [dict get $spectrum read_mv] [dict get $printed ktc_mv] \
        [dict get $spectrum total_mv] [dict get $printed input_noise_mv]]

    # droop at both corners
    set droop {}
    foreach corner {ff_hot tt} {
        set run [run $root droop $corner]
        set rows [table [file join [dict get $run folder] droop.txt] 4]
        set printed [printed [file join [dict get $run folder] run.log] droop_mv]
        set cells {}
        foreach window $holds {
            lassign $window cell start stop
            set trace [lmap row $rows { list [lindex $row [expr {2 * $cell}]] [lindex $row [expr {2 * $cell + 1}]] }]
            set held [hold $trace $start $stop]
            set fall [dict get $strobe_falls $cell]
            write [file join $work droop_${corner}_$cell.txt] [lmap point [dict get $held curve] {
                list [expr {1e9 * ([lindex $point 0] - $fall)}] [lindex $point 1]
            }] "%.4f %.6f"
            lappend cells [list $cell [dict get $held droop_mv]]
        }
        lassign [worst $cells] cell droop_mv
        agree "droop_mv at $corner" $droop_mv [dict get $printed droop_mv] 1e-3
        dict set droop $corner [dict create netlist [dict get $run netlist] droop_mv $droop_mv cell $cell]
        lappend summary [format "droop %s, %s: %.4f mV, cell %d worst" $corner [dict get $run netlist] $droop_mv $cell]
    }

    plot $work $doc $inl $bandwidth $noise $droop
    return $summary
}

proc curves::plot {work doc inl bandwidth noise droop} {
    variable holds
    set lines {}
    foreach corner {ff_hot tt} {
        foreach window $holds {
            lassign $window cell start stop level bus
            lappend lines [format {"%s/droop_%s_%d.txt" using 1:2 with lines lw 2 dt %d title "%s, cell %d holding %.2f V under a %.2f V bus"} \
                $work $corner $cell [expr {$corner eq "tt" ? 2 : 1}] $corner $cell $level $bus]
        }
    }
    set values [dict create @work@ $work @doc@ $doc \
        @inl_net@ [dict get $inl netlist] \
        @inl_pp@ [format %.2f [dict get $inl pp]] \
        @inl_gain@ [format %.4f [dict get $inl gain]] \
        @bw_net@ [dict get $bandwidth netlist] \
        @f3db@ [format %.4g [dict get $bandwidth f3db_mhz]] \
        @f3db_label@ [format %.1f [dict get $bandwidth f3db_mhz]] \
        @level@ [format %.4f [dict get $bandwidth level]] \
        @noise_net@ [dict get $noise netlist] \
        @read_mv@ [format %.3f [dict get $noise read_mv]] \
        @ktc_mv@ [format %.3f [dict get $noise ktc_mv]] \
        @total_mv@ [format %.3f [dict get $noise total_mv]] \
        @gain@ [format %.3f [dict get $noise gain]] \
        @droop_net@ [dict get $droop tt netlist] \
        @droop_ff@ [format %.3f [dict get $droop ff_hot droop_mv]] \
        @droop_tt@ [format %.3f [dict get $droop tt droop_mv]] \
        @droop_lines@ [join $lines ", \\\n     "]]
    set script [open [file join $work curves.gp] w]
    puts $script [string map $values {
set terminal pngcairo size 640,400 font ",10" noenhanced
set grid
set key top left

set output "@doc@/inl_residual.png"
set title "INL residual after the gain and offset fit: inl bench at tt, @inl_net@"
set xlabel "input level (V)"
set ylabel "residual referred to the input (mV)"
set xrange [0.68:0.97]
plot "@work@/inl.txt" using 1:2 with linespoints pt 7 lw 2 \
     title "cell 15, @inl_pp@ mV peak to peak, gain @inl_gain@"

set output "@doc@/bandwidth.png"
set title "Input transfer, 50 ohm source to cell 15: bandwidth bench at tt, @bw_net@"
set logscale x
set xlabel "frequency (MHz)"
set ylabel "storage node over source (dB)"
set xrange [1:100000]
set yrange [-30:3]
set label 1 "-3 dB at @f3db_label@ MHz" at @f3db@,@level@ point pt 7 ps 1.5 offset 1,1
set key bottom left
plot "@work@/bandwidth.txt" using 1:2 with lines lw 2 title "0.70 V at the input, cells 14 and 15 tracking"
unset label 1

set output "@doc@/noise_spectrum.png"
set title "Read noise estimate from .noise: noise bench at tt, @noise_net@"
set logscale xy
set format y "%g"
set xlabel "frequency (Hz)"
set ylabel "output noise over channel gain @gain@ (nV/sqrt(Hz))"
set autoscale
set format x "%.0s%c"
set label 1 "read path, 1 kHz to 10 GHz: @read_mv@ mV rms\nkT/C of the storage node: @ktc_mv@ mV rms\ntotal: @total_mv@ mV rms\nan estimate, because ngspice has no periodic noise analysis" at graph 0.04,0.25
set key top right
plot "@work@/noise.txt" using 1:2 with lines lw 2 title "cell 5 read into 2 pF, referred to the storage node"
unset label 1
unset logscale
set format x "% h"
set format y "% h"

set output "@doc@/droop.png"
set title "Hold droop at the storage node: droop bench at ff_hot and tt, @droop_net@"
set xlabel "time since the strobe fell (ns)"
set ylabel "change of the held level (mV)"
set autoscale
set key bottom right
set offsets 0, 0, graph 0.1, graph 0.5
set label 1 "worst over 10 to 510 ns: @droop_ff@ mV at ff_hot, @droop_tt@ mV at tt" at graph 0.04,0.93
plot @droop_lines@
}]
    close $script
    exec gnuplot [file join $work curves.gp]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {curves::main [file dirname $here]} result]} {
        puts stderr "curves: $result"
        exit 1
    }
    puts [join $result \n]
    puts "wrote doc/inl_residual.png, doc/bandwidth.png, doc/noise_spectrum.png and doc/droop.png"
}
