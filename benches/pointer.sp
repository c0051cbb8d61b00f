pointer ring and clock generator into the array

* supplies ramp from zero, so every latch powers up in a state of its own
vring vdd 0 pwl(0 0 1n {vdd})
vdrive vdd_drive 0 pwl(0 0 1n {vdd})
vhv vddhv 0 {vddhv}

* 500 mhz clock, 50 ohm sources, crossings on whole ns
vclkp clkp_source 0 pulse(0 {vdd} 0.975n 50p 50p 950p 2n)
vclkn clkn_source 0 pulse({vdd} 0 0.975n 50p 50p 950p 2n)
rclkp clkp_source clkp 50
rclkn clkn_source clkn 50

* controls through kit buffers, which add about 50 ps, so run moves 0.5 ns off the clock edges
* the first run stops on master 0 after a full turn, the second on slave 1 after four strobes
vrstb rstb_source 0 pwl(0 {vdd} 3.4n {vdd} 3.45n 0 5.4n 0 5.45n {vdd} 29.4n {vdd} 29.45n 0 30.4n 0 30.45n {vdd})
vrun run_source 0 pwl(0 0 6.4n 0 6.45n {vdd} 23.4n {vdd} 23.45n 0 30.4n 0 30.45n {vdd} 34.4n {vdd} 34.45n 0)
xbrstb rstb rstb_source vdd_drive 0 sg13g2_buf_4
xbrun run run_source vdd_drive 0 sg13g2_buf_4

xclk clkp clkn ph1 ph1b ph2 ph2b vdd 0 lwb_clkgen
xring ph1 ph1b ph2 ph2b run rstb
+ strb0 strb1 strb2 strb3 strb4 strb5 strb6 strb7 strb8 strb9 strb10 strb11 strb12 strb13 strb14 strb15
+ strbb0 strbb1 strbb2 strbb3 strbb4 strbb5 strbb6 strbb7 strbb8 strbb9 strbb10 strbb11 strbb12 strbb13 strbb14 strbb15
+ pos0 pos1 pos2 pos3 vdd 0 lwb_ring

* array as strobe load, input bus held mid-span, reads deselected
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

.save v(vdd) v(run) v(strb0) v(strb1) v(strb2) v(strb3) v(strb4) v(strb5) v(strb6) v(strb7) v(strb8) v(strb9) v(strb10) v(strb11) v(strb12) v(strb13) v(strb14) v(strb15) v(pos0) v(pos1) v(pos2) v(pos3) v(ph1) v(ph2) i(vring)

* trapezoidal steps at reltol 2e-4 move no printed figure by 1 ps against the header's gear
* at 1e-4, at half the cost. gear at 3e-4 moved the ss_cold gap by 1.2 ps, and trap at 3e-4
* the tt spacing by 1.6 ps.
.option method=trap reltol=2e-4 klu

.control
tran 5p 41n 0 200p uic
let steps = length(time)
print steps

meas tran supply find v(vdd) at=8n
let half = 0.5 * supply
meas tran ph1_fall when v(ph1)=$&half td=19.5n fall=1
meas tran ph2_rise when v(ph2)=$&half td=19.5n rise=1
meas tran ph2_fall when v(ph2)=$&half td=20.5n fall=1
meas tran ph1_rise when v(ph1)=$&half td=20.5n rise=1
let gap_low = ph2_rise - ph1_fall
let gap_high = ph1_rise - ph2_fall
let gap_ps = 1e12 * min(gap_low, gap_high)
meas tran ph1_rise_before when v(ph1)=$&half td=18.5n rise=1
let duty_error_ps = 1e12 * (ph2_rise - ph1_rise_before - 1e-9)
print gap_ps duty_error_ps

meas tran ring_current avg i(vring) from=8n to=24n
let ring_current_ua = -1e6 * ring_current
let ring_power_mw = -1e3 * ring_current * supply
print ring_current_ua ring_power_mw

set wr_singlescale
set wr_vecnames
rusage all
wrdata pointer.txt v(run) v(strb0) v(strb1) v(strb2) v(strb3) v(strb4) v(strb5) v(strb6) v(strb7) v(strb8) v(strb9) v(strb10) v(strb11) v(strb12) v(strb13) v(strb14) v(strb15) v(pos0) v(pos1) v(pos2) v(pos3)
.endc
.end
