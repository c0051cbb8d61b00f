lynwavebuffer hold droop at the storage node

vdd vdd 0 dc {vdd}
vhv vddhv 0 dc {vddhv}

* input through 50 ohm, at the far end of the span from each stored level
vsrc src 0 pwl(0 0.70 4n 0.70 4.05n 0.95 524n 0.95 524.05n 0.70)
rsrc src in 50
vvt vtest 0 dc 0.70
vtm test 0 dc 0

* strobe pulses through kit buffers
* cell 0 stores 0.70 v at 3 ns, cell 1 stores 0.95 v at 523 ns
vp0 p0 0 pulse(0 {vdd} 1n 50p 50p 1.95n 2000n)
vn0 n0 0 pulse({vdd} 0 1n 50p 50p 1.95n 2000n)
vp1 p1 0 pulse(0 {vdd} 521n 50p 50p 1.95n 2000n)
vn1 n1 0 pulse({vdd} 0 521n 50p 50p 1.95n 2000n)
xb0 strb0 p0 vdd 0 sg13g2_buf_4
xbb0 strbb0 n0 vdd 0 sg13g2_buf_4
xb1 strb1 p1 vdd 0 sg13g2_buf_4
xbb1 strbb1 n1 vdd 0 sg13g2_buf_4

* the other cells hold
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
vs14 strb14 0 dc 0
vsb14 strbb14 0 dc {vdd}
vs15 strb15 0 dc 0
vsb15 strbb15 0 dc {vdd}

* each tested cell starts from the other end of the span, so its strobe settles a full step
.ic v(xarr.x0.store)=0.95 v(xarr.x1.store)=0.70

* every cell deselected, so every follower source is clamped
vsel rselb 0 dc {vddhv}
rload rbus 0 100k

xmux in vtest test inbus vdd vddhv 0 lwb_inmux
xarr inbus
+ strb0 strb1 strb2 strb3 strb4 strb5 strb6 strb7 strb8 strb9 strb10 strb11 strb12 strb13 strb14 strb15
+ strbb0 strbb1 strbb2 strbb3 strbb4 strbb5 strbb6 strbb7 strbb8 strbb9 strbb10 strbb11 strbb12 strbb13 strbb14 strbb15
+ rselb rselb rselb rselb rselb rselb rselb rselb rselb rselb rselb rselb rselb rselb rselb rselb
+ rbus vdd vddhv 0 lwb_array

.save v(inbus) v(strb0) v(strb1) v(xarr.x0.store) v(xarr.x1.store)

.control
tran 100p 1035n 0 2n
wrdata droop.txt v(xarr.x0.store) v(xarr.x1.store)
let steps = length(time)

* cell 0, 0.70 v under a 0.95 v bus
meas tran low_start find v(xarr.x0.store) at=13n
meas tran low_max max v(xarr.x0.store) from=13n to=513n
meas tran low_min min v(xarr.x0.store) from=13n to=513n

* cell 1, 0.95 v under a 0.70 v bus
meas tran high_start find v(xarr.x1.store) at=533n
meas tran high_max max v(xarr.x1.store) from=533n to=1033n
meas tran high_min min v(xarr.x1.store) from=533n to=1033n
meas tran high_end find v(xarr.x1.store) at=1033n
meas tran low_end find v(xarr.x0.store) at=513n

let droop_low_mv = 1000 * max(low_max - low_start, low_start - low_min)
let droop_high_mv = 1000 * max(high_max - high_start, high_start - high_min)
let droop_mv = max(droop_low_mv, droop_high_mv)
let change_low_mv = 1000 * (low_end - low_start)
let change_high_mv = 1000 * (high_end - high_start)
print low_start high_start
print change_low_mv change_high_mv
print droop_low_mv droop_high_mv droop_mv
print steps
rusage time
.endc

.end
