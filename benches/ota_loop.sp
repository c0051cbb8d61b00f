output buffer loop gain into the pad, at the idle read level and at both ends of the read range
* The loop is broken by Middlebrook voltage injection at the inverting gate: the gate's impedance
* is many times the output's over the whole band, so the return ratio is -v(out)/v(fb).
* the input comes from the read bus as in a read: precharged to vpre while idle, then driven by the
* follower of cell 5 with its storage node held at the bottom and the top of the span.

vhv vddhv 0 {vddhv}
vlv vdd 0 {vdd}
vinbus inbus 0 0.825

* controls, idle first
vaddr0 raddr0 0 {vdd}
vaddr1 raddr1 0 0
vaddr2 raddr2 0 {vdd}
vaddr3 raddr3 0 0
vren ren 0 0
vpre pre 0 {vdd}
vstore xarr.x5.store 0 0.70

xarr inbus
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ rselb0 rselb1 rselb2 rselb3 rselb4 rselb5 rselb6 rselb7 rselb8 rselb9 rselb10 rselb11 rselb12 rselb13 rselb14 rselb15
+ inp vdd vddhv 0 lwb_array
xdec raddr0 raddr1 raddr2 raddr3 ren pre
+ rselb0 rselb1 rselb2 rselb3 rselb4 rselb5 rselb6 rselb7 rselb8 rselb9 rselb10 rselb11 rselb12 rselb13 rselb14 rselb15
+ preb vdd vddhv 0 lwb_decoder
xbias vbn vbp vbpc vpre vddhv 0 lwb_bias
xbus inp preb vpre vbp vbpc vddhv 0 lwb_readbus
xota inp fb out vbn vddhv 0 lwb_ota
vinj fb out dc 0 ac 1
xpad out 0 cparasitic c=2p

.save v(out) v(fb) v(inp) v(vdd) i(vhv)

.control
* idle, precharged
op
let vddhv_ua = -i(vhv)*1e6
let idle_input_v = v(inp)
let supply = v(vdd)
set supply = "$&supply"
print vddhv_ua idle_input_v
ac dec 40 1k 10g
let loop_db = db(-v(out)/v(fb))
let loop_deg = 180/pi*cph(-v(out)/v(fb))
meas ac unity_hz when loop_db=0
meas ac loop_phase find loop_deg when loop_db=0
let margin = 180 + loop_phase
set idle_margin = "$&margin"
set idle_unity = "$&unity_hz"

* cell 5 selected at the bottom of the span
alter vpre dc = 0
alter vren dc = $supply
op
let low_input_v = v(inp)
print low_input_v
ac dec 40 1k 10g
let loop_db = db(-v(out)/v(fb))
let loop_deg = 180/pi*cph(-v(out)/v(fb))
meas ac unity_hz when loop_db=0
meas ac loop_phase find loop_deg when loop_db=0
let margin = 180 + loop_phase
set low_margin = "$&margin"
set low_unity = "$&unity_hz"

* and at the top
alter vstore dc = 0.95
op
let high_input_v = v(inp)
print high_input_v
ac dec 40 1k 10g
let loop_db = db(-v(out)/v(fb))
let loop_deg = 180/pi*cph(-v(out)/v(fb))
meas ac unity_hz when loop_db=0
meas ac loop_phase find loop_deg when loop_db=0
let margin = 180 + loop_phase

let idle_margin_deg = $idle_margin
let low_margin_deg = $low_margin
let high_margin_deg = margin
let phase_margin_deg = min(idle_margin_deg, min(low_margin_deg, high_margin_deg))
let unity_mhz = min($idle_unity, min($low_unity, unity_hz))/1e6
print idle_margin_deg low_margin_deg high_margin_deg
print unity_mhz
print phase_margin_deg
rusage time
.endc
.end
