pointer stops close to a clock edge, 500 mhz clock
.include pointer_rig.inc

* clock crossings on whole ns, rising at odd ns
vclkp clkp_source 0 pulse(0 {vdd} 0.975n 50p 50p 950p 2n)
vclkn clkn_source 0 pulse({vdd} 0 0.975n 50p 50p 950p 2n)

* ten short runs 12 ns apart, falling alternately at a rising and at a falling clock edge
* run_source falls 90 ps ahead of the edge in the first and 10 ps later in each one after it, so
* with the 40 to 85 ps of the kit buffer run crosses the edge at the ring at every corner
vrstb rstb_source 0 pwl(0 {vdd} 4.4n {vdd} 4.45n 0 5.4n 0 5.45n {vdd} 16.4n {vdd} 16.45n 0 17.4n 0
+ 17.45n {vdd} 28.4n {vdd} 28.45n 0 29.4n 0 29.45n {vdd} 40.4n {vdd} 40.45n 0 41.4n 0 41.45n {vdd}
+ 52.4n {vdd} 52.45n 0 53.4n 0 53.45n {vdd} 64.4n {vdd} 64.45n 0 65.4n 0 65.45n {vdd} 76.4n {vdd}
+ 76.45n 0 77.4n 0 77.45n {vdd} 88.4n {vdd} 88.45n 0 89.4n 0 89.45n {vdd} 100.4n {vdd} 100.45n 0
+ 101.4n 0 101.45n {vdd} 112.4n {vdd} 112.45n 0 113.4n 0 113.45n {vdd})
vrun run_source 0 pwl(0 0 6.4n 0 6.45n {vdd} 8.885n {vdd} 8.935n 0 18.4n 0 18.45n {vdd} 21.895n {vdd}
+ 21.945n 0 30.4n 0 30.45n {vdd} 32.905n {vdd} 32.955n 0 42.4n 0 42.45n {vdd} 45.915n {vdd} 45.965n 0
+ 54.4n 0 54.45n {vdd} 56.925n {vdd} 56.975n 0 66.4n 0 66.45n {vdd} 69.935n {vdd} 69.985n 0 78.4n 0
+ 78.45n {vdd} 80.945n {vdd} 80.995n 0 90.4n 0 90.45n {vdd} 93.955n {vdd} 94.005n 0 102.4n 0
+ 102.45n {vdd} 104.965n {vdd} 105.015n 0 114.4n 0 114.45n {vdd} 117.975n {vdd} 118.025n 0)

.control
tran 5p 124n 0 200p uic
let steps = length(time)
print steps
rusage all
set wr_singlescale
set wr_vecnames
wrdata pointer.txt v(clkp) v(run) v(strb0) v(strb1) v(strb2) v(strb3) v(strb4) v(strb5) v(strb6) v(strb7) v(strb8) v(strb9) v(strb10) v(strb11) v(strb12) v(strb13) v(strb14) v(strb15) v(pos0) v(pos1) v(pos2) v(pos3)
.endc
.end
