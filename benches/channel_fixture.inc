* clock and analog inputs from 50 ohm
rclkp clkp_source clkp 50
rclkn clkn_source clkn 50
rin in_source in 50
rvtest vtest_source vtest 50

* control pins through kit buffers
xbuf_rstb rstb rstb_source vdrv 0 sg13g2_buf_4
xbuf_run run run_source vdrv 0 sg13g2_buf_4
xbuf_test test test_source vdrv 0 sg13g2_buf_4
xbuf_ren ren ren_source vdrv 0 sg13g2_buf_4
xbuf_pre pre pre_source vdrv 0 sg13g2_buf_4
xbuf_raddr0 raddr0 raddr0_source vdrv 0 sg13g2_buf_4
xbuf_raddr1 raddr1 raddr1_source vdrv 0 sg13g2_buf_4
xbuf_raddr2 raddr2 raddr2_source vdrv 0 sg13g2_buf_4
xbuf_raddr3 raddr3 raddr3_source vdrv 0 sg13g2_buf_4

xdut in vtest test clkp clkn run rstb raddr0 raddr1 raddr2 raddr3 ren pre
+ pos0 pos1 pos2 pos3 out vdd vddhv 0 lwb_channel

* pad and the logic that reads pos
xpad out 0 cparasitic c=2p
xload0 pos_load0 pos0 vdrv 0 sg13g2_inv_1
xload1 pos_load1 pos1 vdrv 0 sg13g2_inv_1
xload2 pos_load2 pos2 vdrv 0 sg13g2_inv_1
xload3 pos_load3 pos3 vdrv 0 sg13g2_inv_1
