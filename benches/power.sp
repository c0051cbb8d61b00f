lynwavebuffer sampling power, both supplies, at 1 GS/s
.include ../cells/lwb_channel.spice
.include channel_rig.inc
.include power_stimulus.inc

.save i(vdd) i(vddhv) v(xdut.strb0)
.tran 5p 62n 0 20p

* two whole turns after the first, 16 clock periods
.meas tran idd avg i(vdd) from=28n to=60n
.meas tran iddhv avg i(vddhv) from=28n to=60n

* one turn of strb0 proves the ring runs; the power figure is void without it
.meas tran turn trig v(xdut.strb0) val={vdd/2} rise=1 targ v(xdut.strb0) val={vdd/2} rise=2
.meas tran vdd_mw param='-1e3 * {vdd} * idd'
.meas tran vddhv_mw param='-1e3 * {vddhv} * iddhv'
.meas tran sampling_mw param='vdd_mw + vddhv_mw + 0 * turn'

.control
run
let steps = length(time)
print steps
.endc
.end
