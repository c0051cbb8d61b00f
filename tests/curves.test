package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl curves.tcl]

proc case {name} {
    file join $::root tests cases $name
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# frequencies at 100 a decade from 1 MHz to 100 GHz, as the bandwidth bench sweeps
proc sweep {per_decade first decades} {
    set points {}
    for {set k 0} {$k <= $per_decade * $decades} {incr k} {
        lappend points [expr {$first * pow(10, double($k) / $per_decade)}]
    }
    return $points
}

# one real pole, as {hertz real imaginary}
proc pole {hertz {gain 1.0}} {
    lmap f [sweep 100 1e6 5] {
        set x [expr {$f / $hertz}]
        list $f [expr {$gain / (1 + $x * $x)}] [expr {-$gain * $x / (1 + $x * $x)}]
    }
}

# bandwidth

test curves-pole {one pole at 500 MHz falls 3 dB at 0.99763 of it} -body {
    # 3 dB is not exactly half the power: (f/fp)^2 = 10^0.3 - 1
    near [expr {[dict get [curves::bandwidth [pole 500e6]] f3db] / 1e6}] 498.81 0.05
} -result 1

test curves-pole-gain {the level is taken from the lowest frequency, not from 0 dB} -body {
    near [expr {[dict get [curves::bandwidth [pole 500e6 0.5]] f3db] / 1e6}] 498.81 0.05
} -result 1

test curves-pole-order {a sweep given from the top down gives the same point} -body {
    expr {[dict get [curves::bandwidth [lreverse [pole 500e6]]] f3db] == [dict get [curves::bandwidth [pole 500e6]] f3db]}
} -result 1

test curves-pole-double {a pole twice as high gives twice the bandwidth} -body {
    set low [dict get [curves::bandwidth [pole 300e6]] f3db]
    set high [dict get [curves::bandwidth [pole 600e6]] f3db]
    near [expr {$high / $low}] 2.0 0.001
} -result 1

test curves-pole-rising {a transfer that rises never falls 3 dB and is refused} -body {
    curves::bandwidth [lmap row [pole 500e6] { lassign $row f re im; list $f [expr {1 / $re}] 0 }]
} -returnCodes error -match glob -result {*never falls 3 dB*}

test curves-pole-repeated {a frequency given twice is refused} -body {
    set rows [pole 500e6]
    curves::bandwidth [linsert $rows 5 [lindex $rows 5]]
} -returnCodes error -match glob -result {*appears twice*}

test curves-garbled {a table with nan in it is refused} -body {
    curves::table [case curves_garbled.txt] 3
} -returnCodes error -match glob -result {*line 2: 'nan' is not a number}

test curves-short {a table with a short row is refused} -body {
    curves::table [case curves_short.txt] 3
} -returnCodes error -match glob -result {*line 2: 2 fields, expected 3}

test curves-missing {a missing table is refused} -body {
    curves::table [case no_such_file.txt] 3
} -returnCodes error -match glob -result {*no_such_file.txt: no such file}

# noise

test curves-white {10 nV/sqrt(Hz) from 1 kHz to 10 GHz is 1 mV rms} -body {
    set rows [lmap f [sweep 20 1e3 7] { list $f 10e-9 }]
    near [expr {1e3 * [curves::integrate $rows]}] 1.0 1e-6
} -result 1

test curves-flicker {a 1/f power density sums to its coefficient times ln(f2/f1)} -body {
    set rows [lmap f [sweep 20 1e3 7] { list $f [expr {1e-6 / sqrt($f)}] }]
    near [curves::integrate $rows] [expr {1e-6 * sqrt(log(1e7))}] 1e-12
} -result 1

test curves-lowpass {a 1 MHz first-order density sums to pi/2 of its corner, less what lies outside} -body {
    set rows [lmap f [sweep 20 1e3 7] { list $f [expr {1e-8 / sqrt(1 + ($f / 1e6) ** 2)}] }]
    set exact [expr {1e-8 * sqrt(1e6 * (atan(1e4) - atan(1e-3)))}]
    near [expr {[curves::integrate $rows] / $exact}] 1.0 0.005
} -result 1

test curves-noise-order {a spectrum given from the top down sums the same} -body {
    set rows [lmap f [sweep 20 1e3 7] { list $f [expr {1e-8 / sqrt(1 + ($f / 1e6) ** 2)}] }]
    near [curves::integrate [lreverse $rows]] [curves::integrate $rows] 1e-15
} -result 1

test curves-noise-total {read path over gain 0.5 and kT/C add in power: 2.0 and 1.5 make 2.5 mV} -body {
    set rows [lmap f [sweep 20 1e3 7] { list $f 10e-9 }]
    set result [curves::noise $rows 0.5 1.5]
    list [format %.4f [dict get $result read_mv]] [format %.4f [dict get $result total_mv]] \
        [format %.1f [expr {1e9 * [lindex [dict get $result density] 0 1]}]]
} -result {2.0000 2.5000 20.0}

test curves-noise-gain {a channel gain that is not positive is refused} -body {
    curves::noise {{1e3 1e-8} {1e4 1e-8}} 0 0.2
} -returnCodes error -match glob -result {*not positive*}

test curves-noise-negative {a negative density is refused} -body {
    curves::integrate {{1e3 1e-8} {1e4 -1e-8}}
} -returnCodes error -match glob -result {*negative density*}

# droop

# a held level moving at a rate in V/s from 13 ns, sampled every 3 ns from 1 ns to 1035 ns, so that the
# last point of a 13 to 513 ns window is 511 ns; a step of 5 mV can be added at 515 ns
proc held {level rate {step 0.0}} {
    set rows {}
    for {set k 0} {$k <= 344} {incr k} {
        set t [expr {1e-9 + 3e-9 * $k}]
        set v [expr {$level + $rate * max(0.0, $t - 13e-9)}]
        if {$t > 515e-9} { set v [expr {$v + $step}] }
        lappend rows [list $t $v]
    }
    return $rows
}

test curves-hold-fall {a fall of 2 V/ms droops 0.996 mV by the last point of the window, 498 ns in} -body {
    set result [curves::hold [held 0.95 -2000] 13e-9 513e-9]
    list [format %.4f [dict get $result droop_mv]] [format %.4f [lindex [dict get $result curve] end 1]] \
        [format %.5f [dict get $result start_v]]
} -result {0.9960 -0.9960 0.95000}

test curves-hold-rise {a rise droops by its size, and its curve keeps the sign} -body {
    set result [curves::hold [held 0.70 1000] 13e-9 513e-9]
    list [format %.4f [dict get $result droop_mv]] [format %.4f [lindex [dict get $result curve] end 1]]
} -result {0.4980 0.4980}

test curves-hold-window {a step after the window does not count, as meas max and min leave it out} -body {
    set result [curves::hold [held 0.95 -2000 5e-3] 13e-9 513e-9]
    format %.4f [dict get $result droop_mv]
} -result 0.9960

test curves-hold-outside {a window past the end of the run is refused} -body {
    curves::hold [held 0.95 -2000] 533e-9 1100e-9
} -returnCodes error -match glob -result {*outside the run*}

test curves-worst-high {the larger droop is the worst, with the high cell last} -body {
    curves::worst {{0 0.106} {1 0.262}}
} -result {1 0.262}

test curves-worst-low {the larger droop is the worst, with the low cell last} -body {
    curves::worst {{1 0.106} {0 0.262}}
} -result {0 0.262}

test curves-worst-none {no cell at all is refused} -body {
    curves::worst {}
} -returnCodes error -match glob -result {*no cell*}

# inl residual

# seven levels over the span through gain 0.9 and a bow of 1 mV at the output
proc levels {bend order} {
    lmap k $order {
        set x [expr {0.70 + $k * 0.25 / 6}]
        set u [expr {($x - 0.825) / 0.125}]
        list $x [expr {0.95 + 0.9 * $x + $bend * $u * $u}] 0.0001
    }
}

test curves-residual-bow {a bow leaves 5/9 of itself at both ends and -4/9 in the middle, over the gain} -body {
    set points [dict get [curves::residuals [levels 1e-3 {3 0 6 2 5 1 4}]] points]
    lmap point [list [lindex $points 0] [lindex $points 3] [lindex $points 6]] {
        format "%.3f %.4f" {*}$point
    }
} -result {{0.700 0.6173} {0.825 -0.4938} {0.950 0.6173}}

test curves-residual-sign {a bow the other way turns every residual over} -body {
    set points [dict get [curves::residuals [levels -1e-3 {3 0 6 2 5 1 4}]] points]
    format %.4f [lindex $points 0 1]
} -result -0.6173

test curves-residual-order {the scrambled order and the sorted one give the same residuals} -body {
    set scrambled [dict get [curves::residuals [levels 1e-3 {3 0 6 2 5 1 4}]] points]
    set sorted [dict get [curves::residuals [levels 1e-3 {0 1 2 3 4 5 6}]] points]
    expr {[lmap point $scrambled { format "%.9f %.9f" {*}$point }] eq [lmap point $sorted { format "%.9f %.9f" {*}$point }]}
} -result 1

# printed figures and agreement

test curves-printed {figures are read from name = number lines, the last of a name} -body {
    set figures [curves::printed [case curves_run.log] {gain ktc_mv input_noise_mv}]
    list [dict get $figures gain] [dict get $figures input_noise_mv] [dict exists $figures low_max]
} -result {9.2499600000e-01 4.8000000000e-01 0}

test curves-printed-garbled {a figure printed as nan is not there} -body {
    curves::printed [case curves_run.log] {gain vn_out_mv}
} -returnCodes error -match glob -result {*no figure vn_out_mv}

test curves-printed-missing {a missing log is refused} -body {
    curves::printed [case no_such_file.txt] gain
} -returnCodes error -match glob -result {*no such file}

test curves-agree {a curve 0.1% off a printed figure passes at 0.2% and fails at 0.05%} -body {
    list [catch {curves::agree f3db_mhz 892.4 891.5 2e-3}] [catch {curves::agree f3db_mhz 892.4 891.5 5e-4}]
} -result {0 1}

cleanupTests
