vdd vdd 0 {vdd}
vddhv vddhv 0 {vddhv}
vdrv vdrv 0 {vdd}

* the tester's logic: the sequencer and its clocks under d_cosim (model tester, in the stimulus).
* the clock and the controls leave it through 50 ps bridges, the read controls through 300 ps ones,
* because they pass through kit buffers and slower edges only cost time steps
asequencer [pos3_logic pos2_logic pos1_logic pos0_logic]
+ [clkp_logic clkn_logic rstb_logic run_logic test_logic raddr3_logic raddr2_logic raddr1_logic raddr0_logic ren_logic pre_logic]
+ null tester
afast [clkp_logic clkn_logic rstb_logic run_logic test_logic]
+ [clkp_source clkn_source rstb_source run_source test_source] fast_bridge
aslow [raddr3_logic raddr2_logic raddr1_logic raddr0_logic ren_logic pre_logic]
+ [raddr3_source raddr2_source raddr1_source raddr0_source ren_source pre_source] slow_bridge
apos [pos3 pos2 pos1 pos0] [pos3_logic pos2_logic pos1_logic pos0_logic] pos_bridge
.model fast_bridge dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.model slow_bridge dac_bridge out_low=0 out_high={vdd} t_rise=300p t_fall=300p
.model pos_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
rmark mark 0 1k

.include channel_fixture.inc
