lynwavebuffer supply order, read side and input mux from cold supplies
* Each order ramps the supplies from 0 V with every node at 0 V. The vdd-side pins come from kit
* buffers on vdd and sit at their idle levels throughout: pre high, ren, raddr and test low.

.param ramp=2u
.param hv_start=0.2u
.param lv_start=5u

vhv vddhv 0 dc {vddhv} pwl(0 0 {hv_start} 0 {hv_start+ramp} {vddhv})
vlv vdd 0 dc {vdd} pwl(0 0 {lv_start} 0 {lv_start+ramp} {vdd})

* tester levels far apart, as a mux gate left on would short them
vin in_source 0 0.95
rin in_source in 50
vvt vtest_source 0 0.70
rvt vtest_source vtest 50

* idle pins
xbuf_pre pre vdd vdd 0 sg13g2_buf_4
xbuf_ren ren 0 vdd 0 sg13g2_buf_4
xbuf_test test 0 vdd 0 sg13g2_buf_4
xbuf_raddr0 raddr0 0 vdd 0 sg13g2_buf_4
xbuf_raddr1 raddr1 0 vdd 0 sg13g2_buf_4
xbuf_raddr2 raddr2 0 vdd 0 sg13g2_buf_4
xbuf_raddr3 raddr3 0 vdd 0 sg13g2_buf_4

* strobes held off by the ring's supply
xmux in vtest test inbus vdd vddhv 0 lwb_inmux
xarr inbus
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ rselb0 rselb1 rselb2 rselb3 rselb4 rselb5 rselb6 rselb7 rselb8 rselb9 rselb10 rselb11 rselb12 rselb13 rselb14 rselb15
+ rbus vdd vddhv 0 lwb_array

* read side
xdec raddr0 raddr1 raddr2 raddr3 ren pre
+ rselb0 rselb1 rselb2 rselb3 rselb4 rselb5 rselb6 rselb7 rselb8 rselb9 rselb10 rselb11 rselb12 rselb13 rselb14 rselb15
+ preb vdd vddhv 0 lwb_decoder
xbias vbn vbp vbpc vpre vddhv 0 lwb_bias
xbus rbus preb vpre vbp vbpc vddhv 0 lwb_readbus
xota rbus out out vbn vddhv 0 lwb_ota
xpad out 0 cparasitic c=2p

.save v(vdd) v(vddhv) i(vhv) v(preb) v(xmux.gsig) v(xmux.gtst)
.save v(rselb0) v(rselb1) v(rselb2) v(rselb3) v(rselb4) v(rselb5) v(rselb6) v(rselb7)
.save v(rselb8) v(rselb9) v(rselb10) v(rselb11) v(rselb12) v(rselb13) v(rselb14) v(rselb15)

.control
set wr_singlescale
set wr_vecnames

* vddhv first, vdd 2.8 us after vddhv is up
tran 10n 10u 0 20n uic
let steps = length(time)
print steps
wrdata supply_hv_first.txt v(vdd) v(vddhv) i(vhv) v(preb) v(xmux.gsig) v(xmux.gtst)
+ v(rselb0) v(rselb1) v(rselb2) v(rselb3) v(rselb4) v(rselb5) v(rselb6) v(rselb7)
+ v(rselb8) v(rselb9) v(rselb10) v(rselb11) v(rselb12) v(rselb13) v(rselb14) v(rselb15)

* vdd first
alterparam hv_start=5u
alterparam lv_start=0.2u
reset
tran 10n 10u 0 20n uic
let steps = length(time)
print steps
wrdata supply_lv_first.txt v(vdd) v(vddhv) i(vhv) v(preb) v(xmux.gsig) v(xmux.gtst)
+ v(rselb0) v(rselb1) v(rselb2) v(rselb3) v(rselb4) v(rselb5) v(rselb6) v(rselb7)
+ v(rselb8) v(rselb9) v(rselb10) v(rselb11) v(rselb12) v(rselb13) v(rselb14) v(rselb15)

* both together
alterparam hv_start=0.2u
alterparam lv_start=0.2u
reset
tran 10n 10u 0 20n uic
let steps = length(time)
print steps
wrdata supply_together.txt v(vdd) v(vddhv) i(vhv) v(preb) v(xmux.gsig) v(xmux.gtst)
+ v(rselb0) v(rselb1) v(rselb2) v(rselb3) v(rselb4) v(rselb5) v(rselb6) v(rselb7)
+ v(rselb8) v(rselb9) v(rselb10) v(rselb11) v(rselb12) v(rselb13) v(rselb14) v(rselb15)
rusage time
.endc
.end
