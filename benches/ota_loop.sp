output buffer loop gain into the pad, at the idle read level
* The loop is broken by Middlebrook voltage injection at the inverting gate: the gate's impedance
* is many times the output's over the whole band, so the return ratio is -v(out)/v(fb).

vhv vddhv 0 {vddhv}
vlv vdd 0 {vdd}

* input held at the idle read level: rbus precharged to vpre, pre high through the decoder
xdec 0 0 0 0 0 vdd
+ rselb0 rselb1 rselb2 rselb3 rselb4 rselb5 rselb6 rselb7 rselb8 rselb9 rselb10 rselb11 rselb12 rselb13 rselb14 rselb15
+ preb vdd vddhv 0 lwb_decoder
xbias vbn vbp vbpc vpre vddhv 0 lwb_bias
xbus inp preb vpre vbp vbpc vddhv 0 lwb_readbus
xota inp fb out vbn vddhv 0 lwb_ota
vinj fb out dc 0 ac 1
xpad out 0 cparasitic c=2p

.save v(out) v(fb) v(inp) i(vhv)

.control
op
let vddhv_ua = -i(vhv)*1e6
print vddhv_ua
let input_v = v(inp)
print input_v

ac dec 40 1k 10g
let loop = -v(out)/v(fb)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dc_gain_db find loop_db at=1k
meas ac unity_hz when loop_db=0
meas ac loop_phase find loop_deg when loop_db=0
let phase_margin_deg = 180 + loop_phase
let unity_mhz = unity_hz/1e6
print dc_gain_db
print unity_mhz
print phase_margin_deg

rusage time
.endc
.end
