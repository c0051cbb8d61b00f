# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lwb_array_plot.tcl
# writes build/layout/lwb_array.ppm, a top view of the drawn array

# magic draws no layer colours without a display, so the flattened cell is painted here
set folder build/layout
set width 1400
cd $folder
gds read lwb_array.gds
load lwb_array
flatten lwb_array_flat
load lwb_array_flat
writeall force lwb_array_flat

# layers bottom up, with colour and opacity
set layers {
    nwell        {200 200 160 0.35}
    ndiff        {60 170 60 0.7}
    pdiff        {170 120 40 0.7}
    hvndiff      {60 170 60 0.7}
    hvpdiff      {170 120 40 0.7}
    poly         {200 40 40 0.8}
    metal1       {60 90 220 0.45}
    metal2       {200 60 200 0.45}
    metal3       {40 170 170 0.45}
    metal4       {230 150 40 0.45}
    metal5       {120 120 120 0.35}
    mimcap       {90 40 140 0.4}
    metal6       {40 40 40 0.15}
}

# contacts count as the metal above them
set aliases {
    ndiffc metal1 pdiffc metal1 hvndiffc metal1 hvpdiffc metal1 polycont metal1
    psubdiffcont metal1 nsubdiffcont metal1 hvnsubdiffcont metal1 via1 metal2 via2 metal3
    via3 metal4 via4 metal5 via5 metal6 mimcapcontact metal6 nmos ndiff pmos pdiff
    hvnmos hvndiff hvpmos hvpdiff psubdiff pdiff nsubdiff ndiff hvnsubdiff ndiff
}

set handle [open lwb_array_flat.mag r]
set layer ""
set rects [dict create]
foreach line [split [read $handle] \n] {
    if {[regexp {^<< (\S+) >>} $line -> layer]} {
        if {[dict exists $aliases $layer]} {
            set layer [dict get $aliases $layer]
        }
    } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
        dict lappend rects $layer [list $x0 $y0 $x1 $y1]
    }
}
close $handle

# extent in magic's internal units
set xmax 0
set ymax 0
dict for {layer list} $rects {
    foreach rect $list {
        lassign $rect x0 y0 x1 y1
        if {$x1 > $xmax} { set xmax $x1 }
        if {$y1 > $ymax} { set ymax $y1 }
    }
}
set pixel [expr {double($xmax) / $width}]
set height [expr {int(ceil($ymax / $pixel))}]

set image [lrepeat [expr {$width * $height * 3}] 255.0]
foreach {layer colour} $layers {
    if {![dict exists $rects $layer]} continue
    lassign $colour red green blue alpha
    set mask [dict create]
    foreach rect [dict get $rects $layer] {
        lassign $rect x0 y0 x1 y1
        set column0 [expr {max(0, int($x0 / $pixel))}]
        set column1 [expr {min($width - 1, int(($x1 - 1) / $pixel))}]
        set row0 [expr {max(0, int($y0 / $pixel))}]
        set row1 [expr {min($height - 1, int(($y1 - 1) / $pixel))}]
        for {set row $row0} {$row <= $row1} {incr row} {
            for {set column $column0} {$column <= $column1} {incr column} {
                dict set mask [expr {(($height - 1 - $row) * $width + $column) * 3}] 1
            }
        }
    }
    foreach index [dict keys $mask] {
        foreach value [list $red $green $blue] offset {0 1 2} {
            set position [expr {$index + $offset}]
            lset image $position [expr {(1.0 - $alpha) * [lindex $image $position] + $alpha * $value}]
        }
    }
}

set handle [open lwb_array.ppm wb]
puts -nonewline $handle "P6\n$width $height\n255\n"
set bytes {}
foreach value $image {
    lappend bytes [expr {int($value)}]
}
puts -nonewline $handle [binary format c* $bytes]
close $handle
file delete lwb_array_flat.mag
quit -noprompt
