pointer ring and clock generator into the array, 1 ghz clock
.include pointer_rig.inc
.save v(xring.rundelayed)

* clock crossings on whole and half ns, rising at half ns
vclkp clkp_source 0 pulse(0 {vdd} 0.475n 50p 50p 450p 1n)
vclkn clkn_source 0 pulse({vdd} 0 0.475n 50p 50p 450p 1n)

* run switches a quarter period off the clock edges, rstb after four edges
* the first run stops on master 0 after a full turn, the second on slave 0 after two strobes
vrstb rstb_source 0 pwl(0 {vdd} 3.2n {vdd} 3.25n 0 3.7n 0 3.75n {vdd} 15.7n {vdd} 15.75n 0 16.2n 0 16.25n {vdd})
vrun run_source 0 pwl(0 0 4.2n 0 4.25n {vdd} 12.7n {vdd} 12.75n 0 16.2n 0 16.25n {vdd} 17.2n {vdd} 17.25n 0)

.control
tran 5p 20n 0 200p uic
let steps = length(time)
print steps

meas tran supply find v(vdd) at=5n
let half = 0.5 * supply
meas tran ph1_fall when v(ph1)=$&half td=9.9n fall=1
meas tran ph2_rise when v(ph2)=$&half td=9.9n rise=1
meas tran ph2_fall when v(ph2)=$&half td=10.4n fall=1
meas tran ph1_rise when v(ph1)=$&half td=10.4n rise=1
meas tran ph1_rise_before when v(ph1)=$&half td=9.4n rise=1
let gap_ps = 1e12 * min(ph2_rise - ph1_fall, ph1_rise - ph2_fall)
let phase_high_ps = 1e12 * min(ph1_fall - ph1_rise_before, ph2_fall - ph2_rise)
let duty_error_ps = 1e12 * (ph2_rise - ph1_rise_before - 0.5e-9)
print gap_ps phase_high_ps duty_error_ps

* run margin, from run at the retiming latches to the nearest phase edge that closes one of them
let run_margin = 1
let crossing = 1
while crossing <= 4
  meas tran run_arrival when v(xring.rundelayed)=$&half cross=$&crossing
  let window = run_arrival - 0.5e-9
  meas tran ph1_close when v(ph1)=$&half fall=1 td=$&window
  meas tran ph2_close when v(ph2)=$&half fall=1 td=$&window
  let run_margin = min(run_margin, min(abs(ph1_close - run_arrival), abs(ph2_close - run_arrival)))
  let crossing = crossing + 1
end
let run_margin_ps = 1e12 * run_margin
print run_margin_ps

rusage all
set wr_singlescale
set wr_vecnames
wrdata pointer.txt v(clkp) v(run) v(strb0) v(strb1) v(strb2) v(strb3) v(strb4) v(strb5) v(strb6) v(strb7) v(strb8) v(strb9) v(strb10) v(strb11) v(strb12) v(strb13) v(strb14) v(strb15) v(pos0) v(pos1) v(pos2) v(pos3)
.endc
.end
