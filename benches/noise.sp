read path noise with one cell selected
* An estimate: ngspice has no periodic noise analysis and its devices are silent in transient, so
* the hold-mode noise is kT/C of the storage node at the corner temperature, and the read path adds
* the .noise output of a selected cell, integrated from 1 kHz to 10 GHz and referred back through the
* channel gain. The storage node of cell 5 is held by a noiseless source for the read path part.

vhv vddhv 0 {vddhv}
vlv vdd 0 {vdd}
vinbus inbus 0 0.825

* read cell 5
vaddr0 raddr0 0 {vdd}
vaddr1 raddr1 0 0
vaddr2 raddr2 0 {vdd}
vaddr3 raddr3 0 0
vren ren 0 {vdd}
vpre pre 0 0
vstore xarr.x5.store 0 dc 0.825 ac 1

xarr inbus
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ rselb0 rselb1 rselb2 rselb3 rselb4 rselb5 rselb6 rselb7 rselb8 rselb9 rselb10 rselb11 rselb12 rselb13 rselb14 rselb15
+ rbus vdd vddhv 0 lwb_array
xdec raddr0 raddr1 raddr2 raddr3 ren pre
+ rselb0 rselb1 rselb2 rselb3 rselb4 rselb5 rselb6 rselb7 rselb8 rselb9 rselb10 rselb11 rselb12 rselb13 rselb14 rselb15
+ preb vdd vddhv 0 lwb_decoder
xbias vbn vbp vbpc vpre vddhv 0 lwb_bias
xbus rbus preb vpre vbp vbpc vddhv 0 lwb_readbus
xota rbus out out vbn vddhv 0 lwb_ota
xpad out 0 cparasitic c=2p

* corner temperature in degrees
btemp celsius 0 v=temper

.control
op
let kelvin = v(celsius) + 273.15
set kelvin = "$&kelvin"
print v(out) v(rbus) v(rselb5) v(rselb4) v(preb)

* channel gain and storage capacitance
ac lin 1 1k 1k
let gain = mag(v(out))
set gain = "$&gain"
ac lin 1 1meg 1meg
let storage_ff = 1e15*mag(i(vstore))/(2*pi*1e6)
set storage_ff = "$&storage_ff"

* a switch or resistor with negative noise would show as a negative density
noise v(out) vstore dec 20 1k 10g
setplot previous
wrdata noise.txt onoise_spectrum
let spectrum_min = vecmin(onoise_spectrum)
set spectrum_min = "$&spectrum_min"
setplot next
let vn_out_mv = 1000*onoise_total
let ktc_mv = 1000*sqrt(1.380649e-23*$kelvin/($storage_ff*1e-15))
let gain = $gain
let storage_ff = $storage_ff
let spectrum_min = $spectrum_min
let input_noise_mv = sqrt(ktc_mv^2 + (vn_out_mv/gain)^2)
print gain storage_ff ktc_mv vn_out_mv spectrum_min input_noise_mv
rusage time
.endc
.end
