pointer ring and clock generator into the array

* supplies
vring vdd 0 {vdd}
vdrive vdd_drive 0 {vdd}
vhv vddhv 0 {vddhv}

* 500 mhz clock, 50 ohm sources, crossings on whole ns
vclkp clkp_source 0 pulse(0 {vdd} 0.975n 50p 50p 950p 2n)
vclkn clkn_source 0 pulse({vdd} 0 0.975n 50p 50p 950p 2n)
rclkp clkp_source clkp 50
rclkn clkn_source clkn 50

* controls; the buffer adds about 50 ps, so run moves 0.5 ns off the clock edges
vrstb rstb_source 0 pwl(0 {vdd} 2.4n {vdd} 2.45n 0 4.4n 0 4.45n {vdd} 38.4n {vdd} 38.45n 0 40.4n 0 40.45n {vdd})
vrun run_source 0 pwl(0 0 6.4n 0 6.45n {vdd} 32.4n {vdd} 32.45n 0 44.4n 0 44.45n {vdd} 53.4n {vdd} 53.45n 0)
xbrstb rstb rstb_source vdd_drive 0 sg13g2_buf_4
xbrun run run_source vdd_drive 0 sg13g2_buf_4

xclk clkp clkn ph1 ph1b ph2 ph2b vdd 0 lwb_clkgen
xring ph1 ph1b ph2 ph2b run rstb
+ strb0 strb1 strb2 strb3 strb4 strb5 strb6 strb7 strb8 strb9 strb10 strb11 strb12 strb13 strb14 strb15
+ strbb0 strbb1 strbb2 strbb3 strbb4 strbb5 strbb6 strbb7 strbb8 strbb9 strbb10 strbb11 strbb12 strbb13 strbb14 strbb15
+ pos0 pos1 pos2 pos3 vdd 0 lwb_ring

* array as strobe load, input bus held, reads deselected
vin inbus_source 0 0.8
rin inbus_source inbus 50
xarray inbus
+ strb0 strb1 strb2 strb3 strb4 strb5 strb6 strb7 strb8 strb9 strb10 strb11 strb12 strb13 strb14 strb15
+ strbb0 strbb1 strbb2 strbb3 strbb4 strbb5 strbb6 strbb7 strbb8 strbb9 strbb10 strbb11 strbb12 strbb13 strbb14 strbb15
+ vddhv vddhv vddhv vddhv vddhv vddhv vddhv vddhv vddhv vddhv vddhv vddhv vddhv vddhv vddhv vddhv
+ rbus vdd_drive vddhv 0 lwb_array
rbus rbus 0 100k

* position to the sequencer
xcpos0 pos0 0 cparasitic c=20f
xcpos1 pos1 0 cparasitic c=20f
xcpos2 pos2 0 cparasitic c=20f
xcpos3 pos3 0 cparasitic c=20f

* power up with ones scattered through the ring and both enables set
.ic v(xring.xm2.x)=0 v(xring.xs2.x)=0 v(xring.xm5.x)=0 v(xring.xs7.x)=0
+ v(xring.xrm2.x)=0 v(xring.xrs2.x)=0 v(xring.startb)=0

.save v(run) v(strb0) v(strb1) v(strb2) v(strb3) v(strb4) v(strb5) v(strb6) v(strb7) v(strb8) v(strb9) v(strb10) v(strb11) v(strb12) v(strb13) v(strb14) v(strb15) v(pos0) v(pos1) v(pos2) v(pos3) v(ph1) v(ph2) i(vring)

.control
tran 5p 60n 0 50p
let steps = length(time)
print steps

let half = 0.5 * v(vdd)[0]
meas tran ph1_fall when v(ph1)=$&half fall=12
meas tran ph2_rise when v(ph2)=$&half rise=12
meas tran ph2_fall when v(ph2)=$&half fall=13
meas tran ph1_rise when v(ph1)=$&half rise=13
let gap_low = ph2_rise - ph1_fall
let gap_high = ph1_rise - ph2_fall
let gap_ps = 1e12 * min(gap_low, gap_high)
let duty_error_ps = 1e12 * (ph2_rise - ph1_rise + 1e-9)
print gap_ps duty_error_ps

meas tran ring_current avg i(vring) from=12n to=28n
let ring_power_mw = -1e3 * ring_current * v(vdd)[0]
print ring_power_mw

set wr_singlescale
set wr_vecnames
wrdata pointer.txt v(run) v(strb0) v(strb1) v(strb2) v(strb3) v(strb4) v(strb5) v(strb6) v(strb7) v(strb8) v(strb9) v(strb10) v(strb11) v(strb12) v(strb13) v(strb14) v(strb15) v(pos0) v(pos1) v(pos2) v(pos3)
.endc
.end
