pointer ring and clock generator into the array, 500 mhz clock
.include pointer_rig.inc

* chgtol 1e-13 halves the steps of the 30 mismatch samples. at ss_cold it moves the spacing by 3 ps,
* the gap by 4 ps and the strobe delay by 14 ps, against a 15% width window in the check. the 1 ns
* deck keeps the default, because there it changed where a stop at ss_cold landed.
.option chgtol=1e-13

* clock crossings on whole ns, rising at odd ns
vclkp clkp_source 0 pulse(0 {vdd} 0.975n 50p 50p 950p 2n)
vclkn clkn_source 0 pulse({vdd} 0 0.975n 50p 50p 950p 2n)

* run switches 0.5 ns off the clock edges, rstb after four edges
* the first run stops on master 0 after a full turn, the second on slave 0 after two strobes
vrstb rstb_source 0 pwl(0 {vdd} 4.4n {vdd} 4.45n 0 5.4n 0 5.45n {vdd} 27.9n {vdd} 27.95n 0 28.4n 0 28.45n {vdd})
vrun run_source 0 pwl(0 0 6.4n 0 6.45n {vdd} 23.4n {vdd} 23.45n 0 28.4n 0 28.45n {vdd} 30.4n {vdd} 30.45n 0)

.control
tran 5p 35n 0 200p uic
let steps = length(time)
print steps

meas tran supply find v(vdd) at=8n
let half = 0.5 * supply
meas tran ph1_fall when v(ph1)=$&half td=19.5n fall=1
meas tran ph2_rise when v(ph2)=$&half td=19.5n rise=1
meas tran ph2_fall when v(ph2)=$&half td=20.5n fall=1
meas tran ph1_rise when v(ph1)=$&half td=20.5n rise=1
meas tran ph1_rise_before when v(ph1)=$&half td=18.5n rise=1
let gap_ps = 1e12 * min(ph2_rise - ph1_fall, ph1_rise - ph2_fall)
let phase_high_ps = 1e12 * min(ph1_fall - ph1_rise_before, ph2_fall - ph2_rise)
let duty_error_ps = 1e12 * (ph2_rise - ph1_rise_before - 1e-9)
print gap_ps phase_high_ps duty_error_ps

meas tran ring_current avg i(vring) from=8n to=24n
let ring_current_ua = -1e6 * ring_current
let ring_power_mw = -1e3 * ring_current * supply
print ring_current_ua ring_power_mw

set wr_singlescale
set wr_vecnames
rusage all
wrdata pointer.txt v(clkp) v(run) v(strb0) v(strb1) v(strb2) v(strb3) v(strb4) v(strb5) v(strb6) v(strb7) v(strb8) v(strb9) v(strb10) v(strb11) v(strb12) v(strb13) v(strb14) v(strb15) v(pos0) v(pos1) v(pos2) v(pos3)
.endc
.end
