lynwavebuffer pulse: a sipm-like pulse sampled and read back
.include ../cells/lwb_channel.spice
.include channel_rig.inc
.include pulse_stimulus.inc

.save v(out) v(pos0) v(pos1) v(pos2) v(pos3) v(run) v(rstb) v(ren) v(xdut.xring.rundelayed) v(xdut.ph1) v(xdut.ph2)
+ v(xdut.strb0) v(xdut.strb1) v(xdut.strb2) v(xdut.strb3) v(xdut.strb4) v(xdut.strb5) v(xdut.strb6) v(xdut.strb7) v(xdut.strb8) v(xdut.strb9) v(xdut.strb10) v(xdut.strb11) v(xdut.strb12) v(xdut.strb13) v(xdut.strb14) v(xdut.strb15)
* the control block in the stimulus sets the tolerances of each phase and runs the transient
.option method=trap klu
.tran 10p 900n 0 500p

.control
wrdata pulse.txt v(out) v(pos0) v(pos1) v(pos2) v(pos3) v(run) v(rstb) v(ren) v(xdut.xring.rundelayed) v(xdut.ph1) v(xdut.ph2)
+ v(xdut.strb0) v(xdut.strb1) v(xdut.strb2) v(xdut.strb3) v(xdut.strb4) v(xdut.strb5) v(xdut.strb6) v(xdut.strb7) v(xdut.strb8) v(xdut.strb9) v(xdut.strb10) v(xdut.strb11) v(xdut.strb12) v(xdut.strb13) v(xdut.strb14) v(xdut.strb15)
let steps = length(time)
print steps
rusage time
.endc
.end
