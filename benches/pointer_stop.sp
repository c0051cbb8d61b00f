pointer stops swept over a clock period, 500 mhz clock
.include pointer_rig.inc

* clock crossings on whole ns, rising at odd ns
vclkp clkp_source 0 pulse(0 {vdd} 0.975n 50p 50p 950p 2n)
vclkn clkn_source 0 pulse({vdd} 0 0.975n 50p 50p 950p 2n)

* eight short runs 12 ns apart; run falls 0.1 ns after a rising clock edge in the first and
* 0.25 ns later in each one after it, so the stops cover a whole period
vrstb rstb_source 0 pwl(0 {vdd} 4.4n {vdd} 4.45n 0 5.4n 0 5.45n {vdd} 16.4n {vdd} 16.45n 0
+ 17.4n 0 17.45n {vdd} 28.4n {vdd} 28.45n 0 29.4n 0 29.45n {vdd} 40.4n {vdd} 40.45n 0 41.4n 0
+ 41.45n {vdd} 52.4n {vdd} 52.45n 0 53.4n 0 53.45n {vdd} 64.4n {vdd} 64.45n 0 65.4n 0
+ 65.45n {vdd} 76.4n {vdd} 76.45n 0 77.4n 0 77.45n {vdd} 88.4n {vdd} 88.45n 0 89.4n 0
+ 89.45n {vdd})
vrun run_source 0 pwl(0 0 6.4n 0 6.45n {vdd} 9.025n {vdd} 9.075n 0 18.4n 0 18.45n {vdd}
+ 21.275n {vdd} 21.325n 0 30.4n 0 30.45n {vdd} 33.525n {vdd} 33.575n 0 42.4n 0 42.45n {vdd}
+ 45.775n {vdd} 45.825n 0 54.4n 0 54.45n {vdd} 58.025n {vdd} 58.075n 0 66.4n 0 66.45n {vdd}
+ 70.275n {vdd} 70.325n 0 78.4n 0 78.45n {vdd} 82.525n {vdd} 82.575n 0 90.4n 0 90.45n {vdd}
+ 94.775n {vdd} 94.825n 0)

.control
tran 5p 100n 0 200p uic
let steps = length(time)
print steps
rusage all
set wr_singlescale
set wr_vecnames
wrdata pointer.txt v(clkp) v(run) v(strb0) v(strb1) v(strb2) v(strb3) v(strb4) v(strb5) v(strb6) v(strb7) v(strb8) v(strb9) v(strb10) v(strb11) v(strb12) v(strb13) v(strb14) v(strb15) v(pos0) v(pos1) v(pos2) v(pos3)
.endc
.end
