lynwavebuffer input bandwidth, 50 ohm source to the far cell

* source and mode
vsrc src 0 dc 0.7 ac 1
rsrc src in 50
vvt vtest 0 dc 0.7
vtm test 0 dc 0
vdd vdd 0 dc {vdd}
vhv vddhv 0 dc {vddhv}

* cells 14 and 15 track, the rest hold
vs0 strb0 0 dc 0
vsb0 strbb0 0 dc {vdd}
vs1 strb1 0 dc 0
vsb1 strbb1 0 dc {vdd}
vs2 strb2 0 dc 0
vsb2 strbb2 0 dc {vdd}
vs3 strb3 0 dc 0
vsb3 strbb3 0 dc {vdd}
vs4 strb4 0 dc 0
vsb4 strbb4 0 dc {vdd}
vs5 strb5 0 dc 0
vsb5 strbb5 0 dc {vdd}
vs6 strb6 0 dc 0
vsb6 strbb6 0 dc {vdd}
vs7 strb7 0 dc 0
vsb7 strbb7 0 dc {vdd}
vs8 strb8 0 dc 0
vsb8 strbb8 0 dc {vdd}
vs9 strb9 0 dc 0
vsb9 strbb9 0 dc {vdd}
vs10 strb10 0 dc 0
vsb10 strbb10 0 dc {vdd}
vs11 strb11 0 dc 0
vsb11 strbb11 0 dc {vdd}
vs12 strb12 0 dc 0
vsb12 strbb12 0 dc {vdd}
vs13 strb13 0 dc 0
vsb13 strbb13 0 dc {vdd}
vs14 strb14 0 dc {vdd}
vsb14 strbb14 0 dc 0
vs15 strb15 0 dc {vdd}
vsb15 strbb15 0 dc 0
vsel rselb 0 dc {vddhv}
rload rbus 0 100k

xmux in vtest test inbus vdd vddhv 0 lwb_inmux
xarr inbus
+ strb0 strb1 strb2 strb3 strb4 strb5 strb6 strb7 strb8 strb9 strb10 strb11 strb12 strb13 strb14 strb15
+ strbb0 strbb1 strbb2 strbb3 strbb4 strbb5 strbb6 strbb7 strbb8 strbb9 strbb10 strbb11 strbb12 strbb13 strbb14 strbb15
+ rselb rselb rselb rselb rselb rselb rselb rselb rselb rselb rselb rselb rselb rselb rselb rselb
+ rbus vdd vddhv 0 lwb_array

.save v(in) v(inbus) v(xarr.x15.store) v(xarr.x14.store)

.control
ac dec 100 1meg 100g
wrdata bandwidth.txt v(xarr.x15.store)
let gain = db(v(xarr.x15.store) / v(xarr.x15.store)[0])
meas ac f3db when gain=-3

* the corner is taken under the low-frequency level, so a path that has lost its level at 1 mhz
* (a dead input gate) would still show one; it gives no bandwidth instead
let lf_gain = mag(v(xarr.x15.store)[0])
let f3db_mhz = f3db / 1e6 * (lf_gain gt 0.9)
print f3db_mhz
print lf_gain
rusage time
.endc

.end
