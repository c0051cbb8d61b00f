lynwavebuffer readback inl of cell 15, seven levels in a scrambled order

vdd vdd 0 {vdd}
vddhv vddhv 0 {vddhv}
vdrv vdrv 0 {vdd}

* input from 50 ohm through the mux
vin in_source 0 pwl(
+ 0 0.8250 4.975n 0.8250 5.025n 0.8250 14.975n 0.8250
+ 15.025n 0.8250 79.975n 0.8250 80.025n 0.7000 89.975n 0.7000
+ 90.025n 0.8250 444.975n 0.8250 445.025n 0.9500 454.975n 0.9500
+ 455.025n 0.8250 539.975n 0.8250 540.025n 0.7833 549.975n 0.7833
+ 550.025n 0.8250 704.975n 0.8250 705.025n 0.9083 714.975n 0.9083
+ 715.025n 0.8250 789.975n 0.8250 790.025n 0.7417 799.975n 0.7417
+ 800.025n 0.8250 1054.975n 0.8250 1055.025n 0.8667 1064.975n 0.8667
+ 1065.025n 0.8250 )
rin in_source in 50
vvtest vtest_source 0 0.825
rvtest vtest_source vtest 50
xmux in vtest 0 inbus vdd vddhv 0 lwb_inmux

* cell 15 and its neighbour track 2 ns each, as the ring strobes them
vs14 s14_source 0 pwl(
+ 0 0 9.975n 0 10.025n {vdd} 11.975n {vdd}
+ 12.025n 0 84.975n 0 85.025n {vdd} 86.975n {vdd}
+ 87.025n 0 449.975n 0 450.025n {vdd} 451.975n {vdd}
+ 452.025n 0 544.975n 0 545.025n {vdd} 546.975n {vdd}
+ 547.025n 0 709.975n 0 710.025n {vdd} 711.975n {vdd}
+ 712.025n 0 794.975n 0 795.025n {vdd} 796.975n {vdd}
+ 797.025n 0 1059.975n 0 1060.025n {vdd} 1061.975n {vdd}
+ 1062.025n 0 )
vs15 s15_source 0 pwl(
+ 0 0 10.975n 0 11.025n {vdd} 12.975n {vdd}
+ 13.025n 0 85.975n 0 86.025n {vdd} 87.975n {vdd}
+ 88.025n 0 450.975n 0 451.025n {vdd} 452.975n {vdd}
+ 453.025n 0 545.975n 0 546.025n {vdd} 547.975n {vdd}
+ 548.025n 0 710.975n 0 711.025n {vdd} 712.975n {vdd}
+ 713.025n 0 795.975n 0 796.025n {vdd} 797.975n {vdd}
+ 798.025n 0 1060.975n 0 1061.025n {vdd} 1062.975n {vdd}
+ 1063.025n 0 )
xbuf14 strb14 s14_source vdrv 0 sg13g2_buf_4
xinv14 strbb14 strb14 vdrv 0 sg13g2_inv_4
xbuf15 strb15 s15_source vdrv 0 sg13g2_buf_4
xinv15 strbb15 strb15 vdrv 0 sg13g2_inv_4
xarr inbus
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 strb14 strb15
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd strbb14 strbb15
+ rselb0 rselb1 rselb2 rselb3 rselb4 rselb5 rselb6 rselb7 rselb8 rselb9 rselb10 rselb11 rselb12 rselb13 rselb14 rselb15
+ rbus vdd vddhv 0 lwb_array

* read side, address 15 held; pre stays high while idle so that rbus waits at vpre
vpre pre_source 0 pwl(
+ 0 {vdd} 21.975n {vdd} 22.025n 0 64.975n 0
+ 65.025n {vdd} 96.975n {vdd} 97.025n 0 139.975n 0
+ 140.025n {vdd} 461.975n {vdd} 462.025n 0 504.975n 0
+ 505.025n {vdd} 556.975n {vdd} 557.025n 0 599.975n 0
+ 600.025n {vdd} 721.975n {vdd} 722.025n 0 764.975n 0
+ 765.025n {vdd} 806.975n {vdd} 807.025n 0 849.975n 0
+ 850.025n {vdd} 1071.975n {vdd} 1072.025n 0 1114.975n 0
+ 1115.025n {vdd} )
vren ren_source 0 pwl(
+ 0 0 22.975n 0 23.025n {vdd} 64.975n {vdd}
+ 65.025n 0 97.975n 0 98.025n {vdd} 139.975n {vdd}
+ 140.025n 0 462.975n 0 463.025n {vdd} 504.975n {vdd}
+ 505.025n 0 557.975n 0 558.025n {vdd} 599.975n {vdd}
+ 600.025n 0 722.975n 0 723.025n {vdd} 764.975n {vdd}
+ 765.025n 0 807.975n 0 808.025n {vdd} 849.975n {vdd}
+ 850.025n 0 1072.975n 0 1073.025n {vdd} 1114.975n {vdd}
+ 1115.025n 0 )
xbuf_pre pre pre_source vdrv 0 sg13g2_buf_4
xbuf_ren ren ren_source vdrv 0 sg13g2_buf_4
xdec vdd vdd vdd vdd ren pre
+ rselb0 rselb1 rselb2 rselb3 rselb4 rselb5 rselb6 rselb7 rselb8 rselb9 rselb10 rselb11 rselb12 rselb13 rselb14 rselb15
+ preb vdd vddhv 0 lwb_decoder
xbias vbn vbp vbpc vpre vddhv 0 lwb_bias
xbus rbus preb vpre vbp vbpc vddhv 0 lwb_readbus
xota rbus out out vbn vddhv 0 lwb_ota
xpad out 0 cparasitic c=2p

.save v(out) v(in)
* a 2.5 ns maximum step moves the ff_hot figure by 0.01 mv against 200 ps, at 45% of the steps
.tran 10p 1120.000n 0 2.5n

.control
run

* read at 45 ns into each slot; settling over its last 5 ns
meas tran read0 find v(out) at=60.000n
meas tran read1 find v(out) at=135.000n
meas tran read2 find v(out) at=500.000n
meas tran read3 find v(out) at=595.000n
meas tran read4 find v(out) at=760.000n
meas tran read5 find v(out) at=845.000n
meas tran read6 find v(out) at=1110.000n
meas tran moving0 pp v(out) from=60.000n to=65.000n
meas tran moving1 pp v(out) from=135.000n to=140.000n
meas tran moving2 pp v(out) from=500.000n to=505.000n
meas tran moving3 pp v(out) from=595.000n to=600.000n
meas tran moving4 pp v(out) from=760.000n to=765.000n
meas tran moving5 pp v(out) from=845.000n to=850.000n
meas tran moving6 pp v(out) from=1110.000n to=1115.000n

* a plot of its own, so that wrdata writes seven rows and not the time axis
setplot new
let levels = vector(7)
let reads = vector(7)
let moving = vector(7)
let levels[0] = 0.825000
let levels[1] = 0.700000
let levels[2] = 0.950000
let levels[3] = 0.783333
let levels[4] = 0.908333
let levels[5] = 0.741667
let levels[6] = 0.866667
let reads[0] = tran1.read0
let reads[1] = tran1.read1
let reads[2] = tran1.read2
let reads[3] = tran1.read3
let reads[4] = tran1.read4
let reads[5] = tran1.read5
let reads[6] = tran1.read6
let moving[0] = tran1.moving0
let moving[1] = tran1.moving1
let moving[2] = tran1.moving2
let moving[3] = tran1.moving3
let moving[4] = tran1.moving4
let moving[5] = tran1.moving5
let moving[6] = tran1.moving6
wrdata inl.txt levels reads moving
let steps = length(tran1.time)
print steps
rusage time
.endc
.end
