lynwavebuffer channel at 2 gs/s: two dc passes and a ramp from a 1 ghz clock, each read back
.include ../cells/lwb_channel.spice
vdd vdd 0 {vdd}
vddhv vddhv 0 {vddhv}
vdrv vdrv 0 {vdd}
.include channel_fixture.inc
.include channel_2g_stimulus.inc

.save v(out) v(pos0) v(pos1) v(pos2) v(pos3) v(run) v(rstb) v(ren) v(xdut.xring.rundelayed) v(xdut.ph1) v(xdut.ph2)
+ v(xdut.strb0) v(xdut.strb1) v(xdut.strb2) v(xdut.strb3) v(xdut.strb4) v(xdut.strb5) v(xdut.strb6) v(xdut.strb7) v(xdut.strb8) v(xdut.strb9) v(xdut.strb10) v(xdut.strb11) v(xdut.strb12) v(xdut.strb13) v(xdut.strb14) v(xdut.strb15)
* the control block in the stimulus sets the tolerances of each phase and runs the transient
.option method=trap klu
.tran 10p 2640n 0 10n

.control
wrdata channel_2g.txt v(out) v(pos0) v(pos1) v(pos2) v(pos3) v(run) v(rstb) v(ren) v(xdut.xring.rundelayed) v(xdut.ph1) v(xdut.ph2)
+ v(xdut.strb0) v(xdut.strb1) v(xdut.strb2) v(xdut.strb3) v(xdut.strb4) v(xdut.strb5) v(xdut.strb6) v(xdut.strb7) v(xdut.strb8) v(xdut.strb9) v(xdut.strb10) v(xdut.strb11) v(xdut.strb12) v(xdut.strb13) v(xdut.strb14) v(xdut.strb15)
let steps = length(time)
print steps
rusage time
.endc
.end
