pointer stops while the clock is held, 500 mhz clock
.include pointer_rig.inc

* clkp held high from 11 to 22 ns and low from 38 to 49 ns, crossings otherwise on whole ns
vclkp clkp_source 0 pwl(0 0 0.975n 0 1.025n {vdd} 1.975n {vdd} 2.025n 0 2.975n 0 3.025n {vdd}
+ 3.975n {vdd} 4.025n 0 4.975n 0 5.025n {vdd} 5.975n {vdd} 6.025n 0 6.975n 0 7.025n {vdd}
+ 7.975n {vdd} 8.025n 0 8.975n 0 9.025n {vdd} 9.975n {vdd} 10.025n 0 10.975n 0 11.025n {vdd}
+ 21.975n {vdd} 22.025n 0 22.975n 0 23.025n {vdd} 23.975n {vdd} 24.025n 0 24.975n 0 25.025n {vdd}
+ 25.975n {vdd} 26.025n 0 26.975n 0 27.025n {vdd} 27.975n {vdd} 28.025n 0 28.975n 0 29.025n {vdd}
+ 29.975n {vdd} 30.025n 0 30.975n 0 31.025n {vdd} 31.975n {vdd} 32.025n 0 32.975n 0 33.025n {vdd}
+ 33.975n {vdd} 34.025n 0 34.975n 0 35.025n {vdd} 35.975n {vdd} 36.025n 0 36.975n 0 37.025n {vdd}
+ 37.975n {vdd} 38.025n 0 48.975n 0 49.025n {vdd} 49.975n {vdd} 50.025n 0 50.975n 0 51.025n {vdd}
+ 51.975n {vdd} 52.025n 0 52.975n 0 53.025n {vdd} 53.975n {vdd} 54.025n 0 54.975n 0 55.025n {vdd}
+ 55.975n {vdd} 56.025n 0)
vclkn clkn_source 0 pwl(0 {vdd} 0.975n {vdd} 1.025n 0 1.975n 0 2.025n {vdd} 2.975n {vdd} 3.025n 0
+ 3.975n 0 4.025n {vdd} 4.975n {vdd} 5.025n 0 5.975n 0 6.025n {vdd} 6.975n {vdd} 7.025n 0 7.975n 0
+ 8.025n {vdd} 8.975n {vdd} 9.025n 0 9.975n 0 10.025n {vdd} 10.975n {vdd} 11.025n 0 21.975n 0
+ 22.025n {vdd} 22.975n {vdd} 23.025n 0 23.975n 0 24.025n {vdd} 24.975n {vdd} 25.025n 0 25.975n 0
+ 26.025n {vdd} 26.975n {vdd} 27.025n 0 27.975n 0 28.025n {vdd} 28.975n {vdd} 29.025n 0 29.975n 0
+ 30.025n {vdd} 30.975n {vdd} 31.025n 0 31.975n 0 32.025n {vdd} 32.975n {vdd} 33.025n 0 33.975n 0
+ 34.025n {vdd} 34.975n {vdd} 35.025n 0 35.975n 0 36.025n {vdd} 36.975n {vdd} 37.025n 0 37.975n 0
+ 38.025n {vdd} 48.975n {vdd} 49.025n 0 49.975n 0 50.025n {vdd} 50.975n {vdd} 51.025n 0 51.975n 0
+ 52.025n {vdd} 52.975n {vdd} 53.025n 0 53.975n 0 54.025n {vdd} 54.975n {vdd} 55.025n 0 55.975n 0
+ 56.025n {vdd})

* run falls in the middle of each hold
vrstb rstb_source 0 pwl(0 {vdd} 4.4n {vdd} 4.45n 0 5.4n 0 5.45n {vdd} 32.4n {vdd} 32.45n 0 33.4n 0 33.45n {vdd})
vrun run_source 0 pwl(0 0 6.4n 0 6.45n {vdd} 15.4n {vdd} 15.45n 0 34.4n 0 34.45n {vdd} 42.4n {vdd} 42.45n 0)

.control
tran 5p 56n 0 200p uic
let steps = length(time)
print steps
meas tran supply find v(vdd) at=8n
let half = 0.5 * supply

* held high: cells 2 and 3 high through the hold
meas tran high_hold_strb2 find v(strb2) at=21n
meas tran high_hold_strb3 find v(strb3) at=21n
meas tran high_hold_strb4 find v(strb4) at=21n
meas tran high_strb4_rise when v(strb4)=$&half td=16n rise=1
meas tran high_strb2_fall when v(strb2)=$&half td=16n fall=1
meas tran high_strb3_fall when v(strb3)=$&half td=16n fall=1
meas tran high_strb4_fall when v(strb4)=$&half td=16n fall=1
meas tran high_strb5_max max v(strb5) from=16n to=32n
meas tran high_pos0 find v(pos0) at=30n
meas tran high_pos1 find v(pos1) at=30n
meas tran high_pos2 find v(pos2) at=30n
meas tran high_pos3 find v(pos3) at=30n

* held low: cells 1 and 2 high through the hold
meas tran low_hold_strb1 find v(strb1) at=48n
meas tran low_hold_strb2 find v(strb2) at=48n
meas tran low_hold_strb3 find v(strb3) at=48n
meas tran low_strb3_rise when v(strb3)=$&half td=43n rise=1
meas tran low_strb1_fall when v(strb1)=$&half td=43n fall=1
meas tran low_strb2_fall when v(strb2)=$&half td=43n fall=1
meas tran low_strb3_fall when v(strb3)=$&half td=43n fall=1
meas tran low_strb4_max max v(strb4) from=43n to=56n
meas tran low_pos0 find v(pos0) at=55n
meas tran low_pos1 find v(pos1) at=55n
meas tran low_pos2 find v(pos2) at=55n
meas tran low_pos3 find v(pos3) at=55n
rusage all
.endc
.end
