lynwavebuffer channel at one corner: four dc passes and a ramp, each read back
.include ../cells/lwb_channel.spice
.include channel_rig.inc
.include channel_stimulus.inc

.save v(out) v(pos0) v(pos1) v(pos2) v(pos3) v(run) v(rstb)
+ v(xdut.strb0) v(xdut.strb1) v(xdut.strb2) v(xdut.strb3) v(xdut.strb4) v(xdut.strb5) v(xdut.strb6) v(xdut.strb7) v(xdut.strb8) v(xdut.strb9) v(xdut.strb10) v(xdut.strb11) v(xdut.strb12) v(xdut.strb13) v(xdut.strb14) v(xdut.strb15)
* trapezoidal integration with chgtol 3e-14 at reltol 5e-4 takes 32% less cpu than at reltol 2e-4
* with the default chgtol. On the same netlist at tt it moved no read by more than 1.6 mv and left the
* ramp steps at 13.9 to 17.3 mv (15.3 to 16.3 mv before). chgtol 1e-13 halved the cpu but moved reads
* by 2.4 mv and the ramp steps to 12.5 to 19.5 mv, and gear at reltol 1e-3 scattered them by 3.5 mv.
.option method=trap reltol=5e-4 chgtol=3e-14 klu
.tran 10p 4400n 0 2.5n

.control
run
wrdata channel.txt v(out) v(pos0) v(pos1) v(pos2) v(pos3) v(run) v(rstb)
+ v(xdut.strb0) v(xdut.strb1) v(xdut.strb2) v(xdut.strb3) v(xdut.strb4) v(xdut.strb5) v(xdut.strb6) v(xdut.strb7) v(xdut.strb8) v(xdut.strb9) v(xdut.strb10) v(xdut.strb11) v(xdut.strb12) v(xdut.strb13) v(xdut.strb14) v(xdut.strb15)
let steps = length(time)
print steps
rusage time
.endc
.end
