# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lwb_array.tcl

# fixed seed, so the generated cell names and the gds repeat
random seed 1
drc off
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out

# cell pitch and height (um)
set pitch 10.4
set height 40.6
set cells 16

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# via of size w x h centred on x y, with both metals grown around it
proc via {level x y {w 0.3} {h 0.3}} {
    set x0 [expr {$x - $w / 2.0}]
    set y0 [expr {$y - $h / 2.0}]
    set x1 [expr {$x + $w / 2.0}]
    set y1 [expr {$y + $h / 2.0}]
    set grow [expr {$level == 5 ? 0.32 : 0.05}]
    set lower [expr {$level == 5 ? 0.1 : 0.05}]
    rect via$level $x0 $y0 $x1 $y1
    rect m$level [expr {$x0 - $lower}] [expr {$y0 - $lower}] [expr {$x1 + $lower}] [expr {$y1 + $lower}]
    rect m[expr {$level + 1}] [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]
}

proc stack {from to x y {w 0.3} {h 0.3}} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y $w $h
    }
}

proc tap {kind x0 y0 x1 y1} {
    array set layers {ptap {psd psc} ntap {nsd nsc}}
    lassign $layers($kind) diff contact
    rect $diff $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] [expr {$x1 - 0.07}] [expr {$y1 - 0.07}]
}

proc label_on {name layer x0 y0 x1 y1 {port 0}} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    if {$port} {
        port make
    }
}

# generated devices
load lwb_generators -silent
box values 0 0 0 0
magic::gencell sg13g2::sg13_lv_nmos warmup w 0.6 l 0.13
set generated {}
foreach {name device parameters} {
    sample_p  sg13_lv_pmos {w 6.4 l 0.13 nf 1 guard 0 botc 0 diffcov 20 viadrn 0 viasrc 0}
    dummy_p   sg13_lv_pmos {w 3.2 l 0.13 nf 1 guard 0 botc 0 diffcov 20 viasrc 20 viadrn 20}
    sample_n  sg13_lv_nmos {w 0.6 l 0.13 nf 1 guard 0 botc 0}
    dummy_n   sg13_lv_nmos {w 0.3 l 0.13 nf 1 guard 0 botc 0 viasrc 0 viadrn 0}
    follower  sg13_hv_pmos {w 3 l 0.4 nf 1 guard 1 viasrc 90 viadrn 90}
    select    sg13_hv_pmos {w 8 l 0.4 nf 1 guard 1 viasrc 90 viadrn 90}
    clamp     sg13_hv_nmos {w 0.3 l 0.45 nf 1 guard 0 topc 0 botc 0}
    storage   cap_cmim     {w 8 l 8}
} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$parameters
    dict set generated $name [instance list celldef $name]
}

proc place {name x y} {
    box values 0 0 0 0
    getcell [dict get $::generated $name] child 0 0 parent ${x}um ${y}um
}

# one cell
load lwb_cell -silent
tech unlock *

# rows of the cell, bottom up (y of the follower centre is the reference)
set yf 11.0
set yc [expr {$yf - 4.21}]
set ys [expr {$yf - 2.5}]
set ym [expr {$yf + 7.6}]
set yg [expr {$yf + 21.5}]

# sampling switch, gate contacts aligned at yg
set xsp 3.0
set xdp 4.2
set xdn 5.8
set xsn 7.0
foreach {name x w} [list sample_p $xsp 6.4 dummy_p $xdp 3.2 dummy_n $xdn 0.3 sample_n $xsn 0.6] {
    place $name $x [expr {$yg - $w / 2.0 - 0.27}]
}
rect nwell [expr {$xsp - 0.715}] [expr {$yg - 7.075}] [expr {$xdp + 0.715}] [expr {$yg + 1.85}]

# strobes from the ring side
# strbb on metal2 over strb's metal3, so the two gate pairs can interleave
rect m2 [expr {$xsp - 0.1}] [expr {$yg - 0.29}] [expr {$xsp + 0.1}] [expr {$yg + 0.65}]
rect m2 [expr {$xdn - 0.1}] [expr {$yg - 0.29}] [expr {$xdn + 0.1}] [expr {$yg + 0.65}]
rect m2 [expr {$xsp - 0.15}] [expr {$yg + 0.35}] [expr {$xdn + 0.15}] [expr {$yg + 0.65}]
rect m2 [expr {$xsp - 0.15}] [expr {$yg + 0.35}] [expr {$xsp + 0.15}] $height
foreach x [list $xdp $xsn] {
    rect m2 [expr {$x - 0.3}] [expr {$yg - 0.29}] [expr {$x + 0.3}] $yg
    via 2 $x [expr {$yg - 0.14}] 0.26 0.2
}
rect m3 [expr {$xdp - 0.15}] [expr {$yg - 0.29}] [expr {$xsn + 0.15}] [expr {$yg + 0.01}]
# strb goes up to metal4 below the input bus
set inbus_bottom [expr {$yg + 3.4}]
set inbus_top [expr {$inbus_bottom + 4.5}]
rect m3 [expr {$xsn - 0.15}] [expr {$yg - 0.29}] [expr {$xsn + 0.15}] [expr {$inbus_bottom - 0.3}]
via 3 $xsn [expr {$inbus_bottom - 0.5}]
rect m4 [expr {$xsn - 0.15}] [expr {$inbus_bottom - 0.7}] [expr {$xsn + 0.15}] $height

# storage node bar over every store column
rect m2 [expr {$xsp + 0.155}] [expr {$yg - 0.9}] [expr {$xsn - 0.155}] [expr {$yg - 0.6}]

# short diffusion contacts on the pmos pair keep metal off the storage node
# the switch takes its vias at opposite ends of its contacts, so its two columns do not face each other
via 1 [expr {$xsp - 0.255}] [expr {$yg - 3.99}] 0.2 0.3
via 1 [expr {$xsp + 0.255}] [expr {$yg - 3.14}] 0.2 0.3
rect m2 [expr {$xsp + 0.125}] [expr {$yg - 3.34}] [expr {$xsp + 0.385}] [expr {$yg - 0.6}]
foreach x [list [expr {$xdp - 0.255}] [expr {$xdp + 0.255}]] {
    rect m2 [expr {$x - 0.13}] [expr {$yg - 2.07}] [expr {$x + 0.13}] [expr {$yg - 0.6}]
}

# the narrow dummy's own diffusion vias would crowd its gate via, so it is joined on metal1 below
set ydn [expr {$yg - 0.42}]
rect m1 [expr {$xdn - 0.385}] [expr {$ydn - 0.3}] [expr {$xdn + 0.385}] [expr {$ydn - 0.1}]
via 1 $xdn [expr {$yg - 0.75}]

# input bus, metal3, 4.5 um wide along the top, so that no bus lies between the switches and the capacitor
rect m3 0 $inbus_bottom $pitch $inbus_top
rect m2 1.75 [expr {$yg - 4.14}] [expr {$xsp - 0.105}] [expr {$yg - 3.84}]
via 2 1.9 [expr {$yg - 3.99}]
rect m3 1.75 [expr {$yg - 3.99}] 2.05 [expr {$inbus_bottom + 0.6}]
set xrise 8.3
rect m2 [expr {$xsn + 0.105}] [expr {$yg - 1.1}] [expr {$xsn + 0.405}] [expr {$yg - 0.5}]
rect m2 [expr {$xsn + 0.105}] [expr {$yg - 1.1}] [expr {$xrise + 0.15}] [expr {$yg - 0.8}]
rect m2 [expr {$xrise - 0.15}] [expr {$yg - 1.1}] [expr {$xrise + 0.15}] [expr {$inbus_bottom + 0.6}]
via 2 $xrise [expr {$inbus_bottom + 0.3}]

# storage node down to the capacitor on metal5, and the bottom plate on down to the follower gate
set xstore 5.0
set xfol 2.17
set xsel 7.31
rect m2 [expr {$xfol - 0.13}] [expr {$yf + 1.48}] [expr {$xfol + 0.13}] [expr {$yf + 2.5}]

# capacitor, top plate to vss on topmetal1
set xcap [expr {$pitch / 2.0}]
place storage $xcap $ym
rect m5 [expr {$xstore - 0.15}] [expr {$ym + 4.5}] [expr {$xstore + 0.15}] [expr {$yg - 0.9}]
stack 2 5 $xstore [expr {$yg - 1.05}]
rect m5 [expr {$xfol - 0.35}] [expr {$yf + 2.0}] [expr {$xfol + 0.35}] [expr {$ym - 4.5}]
stack 2 5 $xfol [expr {$yf + 2.2}]

# middle vss rail, between the two buses, with its stack to the top plate
set mid_bottom [expr {$ym + 5.9}]
set mid_top [expr {$mid_bottom + 0.6}]
rect m1 0 $mid_bottom $pitch $mid_top
tap ptap 0.6 [expr {$mid_bottom + 0.1}] 4.4 [expr {$mid_top - 0.1}]
tap ptap 5.6 [expr {$mid_bottom + 0.1}] 9.8 [expr {$mid_top - 0.1}]
set xplate 2.0
stack 1 4 $xplate [expr {$mid_bottom + 0.3}]
via 4 $xplate [expr {$mid_bottom + 0.3}]
via 5 $xplate [expr {$mid_bottom + 0.3}] 0.62 0.62
# topmetal1 stays off the rim of the bottom plate, which would otherwise add about 0.8 fF to the storage node
rect m6 [expr {$xplate - 0.63}] [expr {$ym + 2.4}] [expr {$xplate + 1.01}] [expr {$mid_top + 0.33}]

# top rails: vdd over the pmos well, vss over the nmos
set vdd_bottom [expr {$yg + 1.0}]
rect m1 0 $vdd_bottom $pitch [expr {$vdd_bottom + 0.6}]
tap ntap [expr {$xsp - 0.4}] [expr {$vdd_bottom + 0.1}] [expr {$xdp + 0.4}] [expr {$vdd_bottom + 0.5}]
set vss_top_bottom [expr {$yg + 2.2}]
rect m1 0 $vss_top_bottom $pitch [expr {$vss_top_bottom + 0.6}]
tap ptap [expr {$xdn - 0.6}] [expr {$vss_top_bottom + 0.1}] [expr {$xsn + 0.6}] [expr {$vss_top_bottom + 0.5}]

# vss straps on the left edge: metal4 from the top rail, metal3 from the bottom rail
set xstrap 0.35
stack 1 4 $xstrap [expr {$vss_top_bottom + 0.3}]
rect m4 [expr {$xstrap - 0.2}] [expr {$mid_bottom + 0.1}] [expr {$xstrap + 0.2}] [expr {$vss_top_bottom + 0.5}]
stack 1 4 $xstrap [expr {$mid_bottom + 0.3}]

# read side
place follower $xfol $yf
place select $xsel $ys
place clamp $xfol $yc

# follower source to its own ring (the well), drain out to the left
rect m1 [expr {$xfol + 0.4}] [expr {$yf - 0.6}] [expr {$xfol + 0.9}] [expr {$yf + 0.6}]
rect m2 0.9 [expr {$yf - 0.3}] [expr {$xfol - 0.29}] $yf

# gate contacts at both ends keep psd around the hv gates, so the spare via stubs get metal2 to reach M2.d
rect m2 [expr {$xfol - 0.13}] [expr {$yf - 2.45}] [expr {$xfol + 0.13}] [expr {$yf - 1.6}]
rect m2 [expr {$xsel - 0.13}] [expr {$ys + 4.1}] [expr {$xsel + 0.13}] [expr {$ys + 4.95}]

# clamp gate brought out below on its own poly, clear of the narrow diffusion pads
rect poly [expr {$xfol - 0.225}] [expr {$yc - 1.05}] [expr {$xfol + 0.225}] [expr {$yc - 0.33}]
rect pc [expr {$xfol - 0.08}] [expr {$yc - 0.92}] [expr {$xfol + 0.08}] [expr {$yc - 0.76}]
via 1 $xfol [expr {$yc - 0.82}]
foreach x [list [expr {$xfol - 0.415}] [expr {$xfol + 0.415}]] {
    rect m1 [expr {$x - 0.15}] [expr {$yc - 0.105}] [expr {$x + 0.15}] [expr {$yc + 0.4}]
}

# select source column to the follower ring, clamp source up to it
set ysource [expr {$yf - 1.0}]
rect m2 [expr {$xfol + 0.95}] [expr {$ysource - 0.15}] [expr {$xsel - 0.29}] [expr {$ysource + 0.15}]
via 1 [expr {$xfol + 0.95}] $ysource
rect m2 [expr {$xfol + 0.315}] [expr {$yc - 0.145}] 3.85 [expr {$yc + 0.145}]
rect m2 3.55 [expr {$yc - 0.145}] 3.85 $ysource

# vss from the clamp, left and down
rect m2 0.9 [expr {$yc - 0.145}] [expr {$xfol - 0.315}] [expr {$yc + 0.145}]

# bottom rails
set vddhv_bottom [expr {$ys - 5.17}]
rect m1 0 $vddhv_bottom $pitch [expr {$vddhv_bottom + 0.6}]
set vss_bottom [expr {$vddhv_bottom - 1.6}]
rect m1 0 $vss_bottom $pitch [expr {$vss_bottom + 0.6}]
tap ptap 0.2 [expr {$vss_bottom + 0.1}] [expr {$pitch - 0.2}] [expr {$vss_bottom + 0.5}]
rect m2 0.9 [expr {$vss_bottom + 0.1}] 1.2 $yf
via 1 1.05 [expr {$vss_bottom + 0.3}]
stack 1 3 $xstrap [expr {$vss_bottom + 0.3}]
rect m3 [expr {$xstrap - 0.2}] [expr {$vss_bottom + 0.1}] [expr {$xstrap + 0.2}] [expr {$mid_bottom + 0.5}]

# selects from the decoder side, to the clamp gate and the select gate
set yrsel [expr {$yf - 6.75}]
rect m2 [expr {$xfol - 0.15}] [expr {$yc - 0.97}] 3.25 [expr {$yc - 0.67}]
rect m2 2.95 $yrsel 3.25 [expr {$yc - 0.67}]
rect m2 2.95 [expr {$yrsel - 0.15}] [expr {$xsel + 0.13}] [expr {$yrsel + 0.15}]
rect m2 [expr {$xsel - 0.13}] [expr {$yrsel - 0.15}] [expr {$xsel + 0.13}] [expr {$ys - 4.1}]
set xrsel 4.5
rect m2 [expr {$xrsel - 0.15}] 0 [expr {$xrsel + 0.15}] [expr {$yrsel + 0.15}]

# read bus, metal4 along the bottom
set rbus_bottom 0.6
set rbus_top 1.6
rect m4 0 $rbus_bottom $pitch $rbus_top
set xrbus [expr {$xsel + 0.39}]
rect m2 [expr {$xrbus - 0.15}] [expr {$ys - 3.3}] [expr {$xrbus + 0.15}] [expr {$ys - 2.5}]
via 2 $xrbus [expr {$ys - 2.9}]
rect m3 [expr {$xrbus - 0.15}] [expr {$rbus_bottom + 0.3}] [expr {$xrbus + 0.15}] [expr {$ys - 2.9}]
via 3 $xrbus [expr {$rbus_bottom + 0.5}]

# cell ports and inner nets
label_on inbus m3 0.2 [expr {$inbus_bottom + 0.5}] 1.0 [expr {$inbus_top - 0.5}] 1
label_on strb m4 [expr {$xsn - 0.15}] [expr {$height - 0.3}] [expr {$xsn + 0.15}] $height 1
label_on strbb m2 [expr {$xsp - 0.15}] [expr {$height - 0.3}] [expr {$xsp + 0.15}] $height 1
label_on rselb m2 [expr {$xrsel - 0.15}] 0 [expr {$xrsel + 0.15}] 0.3 1
label_on rbus m4 [expr {$pitch - 1.0}] $rbus_bottom [expr {$pitch - 0.2}] $rbus_top 1
label_on vdd m1 [expr {$pitch - 1.0}] $vdd_bottom [expr {$pitch - 0.2}] [expr {$vdd_bottom + 0.6}] 1
label_on vddhv m1 [expr {$pitch - 1.0}] $vddhv_bottom [expr {$pitch - 0.2}] [expr {$vddhv_bottom + 0.6}] 1
label_on vss m1 [expr {$pitch - 1.0}] $mid_bottom [expr {$pitch - 0.2}] $mid_top 1
label_on store m5 [expr {$xstore - 0.15}] [expr {$ym + 5.4}] [expr {$xstore + 0.15}] [expr {$ym + 5.7}]
label_on source m2 4.0 [expr {$ysource - 0.15}] 5.0 [expr {$ysource + 0.15}]

# the row: one end dummy, 16 cells, one end dummy, all in one orientation
load lwb_array -silent
tech unlock *
set names [list xdl]
for {set index 0} {$index < $cells} {incr index} {
    lappend names x$index
}
lappend names xdr
set column 0
foreach name $names {
    box values 0 0 0 0
    getcell lwb_cell child 0 0 parent [expr {$column * $pitch}]um 0um
    identify $name
    incr column
}
set width [expr {[llength $names] * $pitch}]

# end dummies: strb to vss, strbb to vdd, rselb to vddhv
foreach column [list 0 [expr {[llength $names] - 1}]] {
    set x0 [expr {$column * $pitch}]
    via 1 [expr {$x0 + $xsp}] [expr {$vdd_bottom + 0.3}]
    stack 1 3 [expr {$x0 + $xsn}] [expr {$vss_top_bottom + 0.3}]
    via 1 [expr {$x0 + $xrsel}] [expr {$vddhv_bottom + 0.3}]
}

# array ports, labelled on metal in the top cell
label_on inbus m3 0.2 [expr {$inbus_bottom + 0.5}] 1.0 [expr {$inbus_top - 0.5}] 1
label_on rbus m4 [expr {$width - 1.0}] $rbus_bottom [expr {$width - 0.2}] $rbus_top 1
label_on vdd m1 [expr {$width - 1.0}] $vdd_bottom [expr {$width - 0.2}] [expr {$vdd_bottom + 0.6}] 1
label_on vddhv m1 [expr {$width - 1.0}] $vddhv_bottom [expr {$width - 0.2}] [expr {$vddhv_bottom + 0.6}] 1
label_on vss m1 [expr {$width - 1.0}] $mid_bottom [expr {$width - 0.2}] $mid_top 1
for {set index 0} {$index < $cells} {incr index} {
    set x0 [expr {($index + 1) * $pitch}]
    label_on strb$index m4 [expr {$x0 + $xsn - 0.15}] [expr {$height - 0.3}] [expr {$x0 + $xsn + 0.15}] $height 1
    label_on strbb$index m2 [expr {$x0 + $xsp - 0.15}] [expr {$height - 0.3}] [expr {$x0 + $xsp + 0.15}] $height 1
    label_on rselb$index m2 [expr {$x0 + $xrsel - 0.15}] 0 [expr {$x0 + $xrsel + 0.15}] 0.3 1
}

gds write $out/lwb_array.gds
quit -noprompt
