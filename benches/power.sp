lynwavebuffer sampling power, both supplies, at 1 GS/s
.include ../cells/lwb_channel.spice
.include channel_rig.inc
.include power_stimulus.inc

.save i(vdd) i(vddhv) v(vdd) v(vddhv) v(xdut.strb0)
* chgtol 1e-13 loosens the step control on small device charges. it takes 40% off the cpu time
* and moves the figure by 0.25% at tt.
.option reltol=1e-3 chgtol=1e-13 klu
.tran 5p 64n 0 50p

.control
* xspice would cut trtol to 1 for the bridges of the tester's logic
set xtrtol=7
run

* two whole turns after the first, 16 clock periods; run rises at 11.5 ns
meas tran idd avg i(vdd) from=30n to=62n
meas tran iddhv avg i(vddhv) from=30n to=62n
meas tran vdd_level avg v(vdd) from=30n to=62n
meas tran vddhv_level avg v(vddhv) from=30n to=62n

* one turn of strb0 proves the ring runs; the power figure is void without it
let half = vdd_level / 2
meas tran turn trig v(xdut.strb0) val=$&half rise=1 targ v(xdut.strb0) val=$&half rise=2
let vdd_mw = -1e3 * vdd_level * idd
let vddhv_mw = -1e3 * vddhv_level * iddhv
let sampling_mw = vdd_mw + vddhv_mw + 0 * turn
print vdd_mw
print vddhv_mw
print sampling_mw
let turn_ns = 1e9 * turn
print turn_ns
let steps = length(time)
print steps
rusage time
.endc
.end
