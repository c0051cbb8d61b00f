lynwavebuffer input over-range, held samples under an input bus above the span
* Cell 0 holds 0.70 V and cell 1 holds 0.95 V under a bus at 0.95 V. The input then steps to each
* level of the sweep for 500 ns and returns to 0.95 V, so the move of a held sample is the charge
* that stayed, without the feedthrough of the step.

.param vover=0.95

vdd vdd 0 dc {vdd}
vhv vddhv 0 dc {vddhv}

* input through 50 ohm
vsrc src 0 pwl(0 0.70 4n 0.70 4.05n 0.95 10n 0.95 10.05n {vover} 510n {vover} 510.05n 0.95)
rsrc src in 50
vvt vtest 0 dc 0.70
vtm test 0 dc 0

* strobe pulses through kit buffers
vp0 p0 0 pulse(0 {vdd} 1n 50p 50p 1.95n 2000n)
vn0 n0 0 pulse({vdd} 0 1n 50p 50p 1.95n 2000n)
vp1 p1 0 pulse(0 {vdd} 5n 50p 50p 1.95n 2000n)
vn1 n1 0 pulse({vdd} 0 5n 50p 50p 1.95n 2000n)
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

* every cell deselected, so every follower source is clamped
vsel rselb 0 dc {vddhv}
rload rbus 0 100k

xmux in vtest test inbus vdd vddhv 0 lwb_inmux
xarr inbus
+ strb0 strb1 strb2 strb3 strb4 strb5 strb6 strb7 strb8 strb9 strb10 strb11 strb12 strb13 strb14 strb15
+ strbb0 strbb1 strbb2 strbb3 strbb4 strbb5 strbb6 strbb7 strbb8 strbb9 strbb10 strbb11 strbb12 strbb13 strbb14 strbb15
+ rselb rselb rselb rselb rselb rselb rselb rselb rselb rselb rselb rselb rselb rselb rselb rselb
+ rbus vdd vddhv 0 lwb_array

.save v(inbus) v(xarr.x0.store) v(xarr.x1.store) i(vsrc)

.control
echo "level move_low_mv move_high_mv current_ua" > overrange.txt
foreach level 0.95 0.97 0.99 1.01 1.03 1.05 1.10 1.20 1.30 1.50
  alterparam vover = $level
  reset
  tran 100p 521n 0 2n
  let steps = length(time)
  print steps
  meas tran low_start find v(xarr.x0.store) at=9.5n
  meas tran low_end find v(xarr.x0.store) at=520n
  meas tran high_start find v(xarr.x1.store) at=9.5n
  meas tran high_end find v(xarr.x1.store) at=520n
  meas tran source_current find i(vsrc) at=509n
  let move_low_mv = 1000 * (low_end - low_start)
  let move_high_mv = 1000 * (high_end - high_start)
  let current_ua = -1e6 * source_current
  echo "$level $&move_low_mv $&move_high_mv $&current_ua" >> overrange.txt
end
rusage time
.endc

.end
