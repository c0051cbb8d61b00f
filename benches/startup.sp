bias start-up from a cold read supply
* The reference is the conducting state at each supply value, from a .dc sweep that starts at the
* full supply with the core set conducting and walks down. Each ramp is judged against it.

.param ramp=0.2u

vhv vddhv 0 dc {vddhv} pwl(0 0 {ramp} {vddhv})
xbias vbn vbp vbpc vpre vddhv 0 lwb_bias

* real loads: the core supply ramps with the read supply and pre is low. the selected cell is a copy
* of the lwb_cell follower and select switch, because with the whole array on the bus the 100 us ramp
* stops on a timestep error near 1.46 V of vddhv.
vlv vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
xdec 0 0 0 0 0 0
+ rselb0 rselb1 rselb2 rselb3 rselb4 rselb5 rselb6 rselb7 rselb8 rselb9 rselb10 rselb11 rselb12 rselb13 rselb14 rselb15
+ preb vdd vddhv 0 lwb_decoder
xbus rbus preb vpre vbp vbpc vddhv 0 lwb_readbus
xota rbus out out vbn vddhv 0 lwb_ota
xpad out 0 cparasitic c=2p
vstore store 0 0.825
xfollower 0 store source source sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xselect rbus 0 source vddhv sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

.nodeset v(xbias.core)=0.8 v(xbias.pgate)={vddhv-0.9}

.control
save v(vddhv) v(vbn) v(vbp) v(xbias.sense) v(xbias.src) @n.xbias.xm3.nsg13_hv_pmos[ids] @n.xbias.xm4.nsg13_hv_pmos[ids]
set wr_singlescale
set wr_vecnames

* branch resistances from the operating point, so that the currents follow from node voltages
op
let top = v(vddhv)
let high = 1.02*top
let low = 0.8*top
let r_diode = v(xbias.sense)/@n.xbias.xm3.nsg13_hv_pmos[ids]
let r_source = v(xbias.src)/@n.xbias.xm4.nsg13_hv_pmos[ids]
setplot const
let r_diode = op1.r_diode
let r_source = op1.r_source
let high = op1.high
let low = op1.low

dc vhv $&high $&low -5m
let i_diode = v(xbias.sense)/r_diode
let i_source = v(xbias.src)/r_source
wrdata startup_ref.txt v(vbn) v(vbp) i_diode i_source

tran 2n 5.2u 0 5n uic
let steps = length(time)
print steps
let i_diode = v(xbias.sense)/r_diode
let i_source = v(xbias.src)/r_source
wrdata startup_fast.txt v(vddhv) v(vbn) v(vbp) i_diode i_source

alterparam ramp=100u
reset
tran 50n 105.2u 0 50n uic
let steps = length(time)
print steps
let i_diode = v(xbias.sense)/r_diode
let i_source = v(xbias.src)/r_source
wrdata startup_slow.txt v(vddhv) v(vbn) v(vbp) i_diode i_source
rusage time
.endc
.end
