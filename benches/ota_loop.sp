output buffer loop gain and step settling into the pad
* The loop is broken by Middlebrook voltage injection at the inverting gate: the gate's impedance
* is many times the output's over the whole band, so the return ratio is -v(out)/v(fb).

.param vin=1.75

vhv vddhv 0 {vddhv}
vin inp 0 dc {vin} pwl(0 1.5 5n 1.5 6n 2.0)
xbias vbn vbp vbpc vpre vddhv 0 lwb_bias
xota inp fb out vbn vddhv 0 lwb_ota
vinj fb out dc 0 ac 1
cpad out 0 2p

.save v(out) v(fb) i(vhv)

.control
op
let iota_ua = -i(vhv)*1e6
print iota_ua

ac dec 40 1k 10g
let loop = -v(out)/v(fb)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dc_gain_db find loop_db at=1k
meas ac unity_hz when loop_db=0
meas ac loop_phase find loop_deg when loop_db=0
let phase_margin_deg = 180 + loop_phase
let unity_mhz = unity_hz/1e6
print dc_gain_db unity_mhz phase_margin_deg

tran 20p 60n 0 50p
let steps = length(time)
print steps
meas tran final avg v(out) from=55n to=60n
meas tran v45 find v(out) at=45n
let settle_error_mv = 1000*abs(v45 - final)
print settle_error_mv
.endc
.end
