read path, sixteen preset cells read in turn
* The storage nodes start at alternating levels and are read once each, 50 ns a slot:
* raddr moves at 1 ns, pre is high 2 to 7 ns, ren is high 8 to 50 ns, and out is read at 45 ns.
* The bus idles precharged (pre high until the first slot). With pre low while idle, rbus and
* out sit near vddhv and the first read needs about 35 ns of slewing.

* loose tolerance and klu
* together they cut the cpu time to about 40% of a reltol=1e-4 run, and no read value
* moves by more than 0.08 mv at tt or ss_cold. this line overrides the header's reltol. a looser
* chgtol (1e-13 or 3e-14) would take another 37% off, but the run then stops on a timestep error at
* ff, -20 c and 1.32 v.
.option reltol=1e-3 klu

vhv vddhv 0 {vddhv}
vlv vdd 0 {vdd}

* input bus held mid-span, strobes off
vinbus inbus_in 0 0.825
rinbus inbus_in inbus 50

* controls
vraddr0 raddr0_in 0 pwl(
+ 0 0
+ 61n 0 61.05n {vdd}
+ 111n {vdd} 111.05n 0
+ 161n 0 161.05n {vdd}
+ 211n {vdd} 211.05n 0
+ 261n 0 261.05n {vdd}
+ 311n {vdd} 311.05n 0
+ 361n 0 361.05n {vdd}
+ 411n {vdd} 411.05n 0
+ 461n 0 461.05n {vdd}
+ 511n {vdd} 511.05n 0
+ 561n 0 561.05n {vdd}
+ 611n {vdd} 611.05n 0
+ 661n 0 661.05n {vdd}
+ 711n {vdd} 711.05n 0
+ 761n 0 761.05n {vdd})
vraddr1 raddr1_in 0 pwl(
+ 0 0
+ 111n 0 111.05n {vdd}
+ 211n {vdd} 211.05n 0
+ 311n 0 311.05n {vdd}
+ 411n {vdd} 411.05n 0
+ 511n 0 511.05n {vdd}
+ 611n {vdd} 611.05n 0
+ 711n 0 711.05n {vdd})
vraddr2 raddr2_in 0 pwl(
+ 0 0
+ 211n 0 211.05n {vdd}
+ 411n {vdd} 411.05n 0
+ 611n 0 611.05n {vdd})
vraddr3 raddr3_in 0 pwl(
+ 0 0
+ 411n 0 411.05n {vdd})
vpre pre_in 0 pwl(
+ 0 {vdd}
+ 17n {vdd} 17.05n 0
+ 62n 0 62.05n {vdd}
+ 67n {vdd} 67.05n 0
+ 112n 0 112.05n {vdd}
+ 117n {vdd} 117.05n 0
+ 162n 0 162.05n {vdd}
+ 167n {vdd} 167.05n 0
+ 212n 0 212.05n {vdd}
+ 217n {vdd} 217.05n 0
+ 262n 0 262.05n {vdd}
+ 267n {vdd} 267.05n 0
+ 312n 0 312.05n {vdd}
+ 317n {vdd} 317.05n 0
+ 362n 0 362.05n {vdd}
+ 367n {vdd} 367.05n 0
+ 412n 0 412.05n {vdd}
+ 417n {vdd} 417.05n 0
+ 462n 0 462.05n {vdd}
+ 467n {vdd} 467.05n 0
+ 512n 0 512.05n {vdd}
+ 517n {vdd} 517.05n 0
+ 562n 0 562.05n {vdd}
+ 567n {vdd} 567.05n 0
+ 612n 0 612.05n {vdd}
+ 617n {vdd} 617.05n 0
+ 662n 0 662.05n {vdd}
+ 667n {vdd} 667.05n 0
+ 712n 0 712.05n {vdd}
+ 717n {vdd} 717.05n 0
+ 762n 0 762.05n {vdd}
+ 767n {vdd} 767.05n 0)
vren ren_in 0 pwl(
+ 0 0
+ 18n 0 18.05n {vdd}
+ 60n {vdd} 60.05n 0
+ 68n 0 68.05n {vdd}
+ 110n {vdd} 110.05n 0
+ 118n 0 118.05n {vdd}
+ 160n {vdd} 160.05n 0
+ 168n 0 168.05n {vdd}
+ 210n {vdd} 210.05n 0
+ 218n 0 218.05n {vdd}
+ 260n {vdd} 260.05n 0
+ 268n 0 268.05n {vdd}
+ 310n {vdd} 310.05n 0
+ 318n 0 318.05n {vdd}
+ 360n {vdd} 360.05n 0
+ 368n 0 368.05n {vdd}
+ 410n {vdd} 410.05n 0
+ 418n 0 418.05n {vdd}
+ 460n {vdd} 460.05n 0
+ 468n 0 468.05n {vdd}
+ 510n {vdd} 510.05n 0
+ 518n 0 518.05n {vdd}
+ 560n {vdd} 560.05n 0
+ 568n 0 568.05n {vdd}
+ 610n {vdd} 610.05n 0
+ 618n 0 618.05n {vdd}
+ 660n {vdd} 660.05n 0
+ 668n 0 668.05n {vdd}
+ 710n {vdd} 710.05n 0
+ 718n 0 718.05n {vdd}
+ 760n {vdd} 760.05n 0
+ 768n 0 768.05n {vdd}
+ 810n {vdd} 810.05n 0)

rraddr0 raddr0_in raddr0_a 50
xbuf_raddr0 raddr0 raddr0_a vdd 0 sg13g2_buf_4
rraddr1 raddr1_in raddr1_a 50
xbuf_raddr1 raddr1 raddr1_a vdd 0 sg13g2_buf_4
rraddr2 raddr2_in raddr2_a 50
xbuf_raddr2 raddr2 raddr2_a vdd 0 sg13g2_buf_4
rraddr3 raddr3_in raddr3_a 50
xbuf_raddr3 raddr3 raddr3_a vdd 0 sg13g2_buf_4
rren ren_in ren_a 50
xbuf_ren ren ren_a vdd 0 sg13g2_buf_4
rpre pre_in pre_a 50
xbuf_pre pre pre_a vdd 0 sg13g2_buf_4

* read side
xarr inbus
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ rselb0 rselb1 rselb2 rselb3 rselb4 rselb5 rselb6 rselb7 rselb8 rselb9 rselb10 rselb11 rselb12 rselb13 rselb14 rselb15
+ rbus vdd vddhv 0 lwb_array
xdec raddr0 raddr1 raddr2 raddr3 ren pre
+ rselb0 rselb1 rselb2 rselb3 rselb4 rselb5 rselb6 rselb7 rselb8 rselb9 rselb10 rselb11 rselb12 rselb13 rselb14 rselb15
+ preb vdd vddhv 0 lwb_decoder
xbias vbn vbp vbpc vpre vddhv 0 lwb_bias
xbus rbus preb vpre vbp vbpc vddhv 0 lwb_readbus
xota rbus out out vbn vddhv 0 lwb_ota
xpad out 0 cparasitic c=2p

* alternating preset levels
.ic v(xarr.x0.store)=0.70
.ic v(xarr.x1.store)=0.95
.ic v(xarr.x2.store)=0.70
.ic v(xarr.x3.store)=0.95
.ic v(xarr.x4.store)=0.70
.ic v(xarr.x5.store)=0.95
.ic v(xarr.x6.store)=0.70
.ic v(xarr.x7.store)=0.95
.ic v(xarr.x8.store)=0.70
.ic v(xarr.x9.store)=0.95
.ic v(xarr.x10.store)=0.70
.ic v(xarr.x11.store)=0.95
.ic v(xarr.x12.store)=0.70
.ic v(xarr.x13.store)=0.95
.ic v(xarr.x14.store)=0.70
.ic v(xarr.x15.store)=0.95

.save v(vddhv) v(out) i(vhv)
.save v(rselb0) v(rselb1) v(rselb2) v(rselb3) v(rselb4) v(rselb5) v(rselb6) v(rselb7)
.save v(rselb8) v(rselb9) v(rselb10) v(rselb11) v(rselb12) v(rselb13) v(rselb14) v(rselb15)
.save v(xarr.x0.store) v(xarr.x1.store) v(xarr.x2.store) v(xarr.x3.store)
.save v(xarr.x4.store) v(xarr.x5.store) v(xarr.x6.store) v(xarr.x7.store)
.save v(xarr.x8.store) v(xarr.x9.store) v(xarr.x10.store) v(xarr.x11.store)
.save v(xarr.x12.store) v(xarr.x13.store) v(xarr.x14.store) v(xarr.x15.store)

.control
* a 2.5 ns maximum step moves no read by 0.1 mv against 1 ns at tt
tran 0.1n 810n 0 2.5n
let steps = length(time)
print steps
meas tran ihv_avg avg i(vhv) from=10n to=810n
let vddhv_read_mw = -ihv_avg*v(vddhv)[0]*1000
print vddhv_read_mw

set wr_singlescale
set wr_vecnames
wrdata readout.txt v(vddhv) v(out)
+ v(rselb0) v(rselb1) v(rselb2) v(rselb3) v(rselb4) v(rselb5) v(rselb6) v(rselb7)
+ v(rselb8) v(rselb9) v(rselb10) v(rselb11) v(rselb12) v(rselb13) v(rselb14) v(rselb15)
+ v(xarr.x0.store) v(xarr.x1.store) v(xarr.x2.store) v(xarr.x3.store)
+ v(xarr.x4.store) v(xarr.x5.store) v(xarr.x6.store) v(xarr.x7.store)
+ v(xarr.x8.store) v(xarr.x9.store) v(xarr.x10.store) v(xarr.x11.store)
+ v(xarr.x12.store) v(xarr.x13.store) v(xarr.x14.store) v(xarr.x15.store)
rusage time
.endc
.end
