* supplies ramp from zero, so every latch powers up in a state of its own
vring vdd 0 pwl(0 0 1n {vdd})
vdrive vdd_drive 0 pwl(0 0 1n {vdd})
vhv vddhv 0 {vddhv}

* clock from 50 ohm sources, controls through kit buffers, which add about 50 ps
rclkp clkp_source clkp 50
rclkn clkn_source clkn 50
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

.save v(vdd) v(clkp) v(run) v(strb0) v(strb1) v(strb2) v(strb3) v(strb4) v(strb5) v(strb6) v(strb7)
+ v(strb8) v(strb9) v(strb10) v(strb11) v(strb12) v(strb13) v(strb14) v(strb15)
+ v(pos0) v(pos1) v(pos2) v(pos3) v(ph1) v(ph2) i(vring)

* trapezoidal steps at reltol 2e-4 keep every timing figure within 1 ps of the header's gear at
* 1e-4 (0.9 ps of spacing at ss_cold) at 57% of the steps. gear at 3e-4 moved the ss_cold gap by
* 1.2 ps, trap at 3e-4 the tt spacing by 1.6 ps, and trtol=20 the spacing by 3 ps.
.option method=trap reltol=2e-4 klu
