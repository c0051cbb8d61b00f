lynwavebuffer storage-node capacitance of every cell

vdd vdd 0 dc {vdd}
vhv vddhv 0 dc {vddhv}

* every cell holds mid-span with its follower deselected, so each source is clamped
vin inbus 0 dc 0.825
vsel rselb 0 dc {vddhv}
rload rbus 0 100k

* a source on each storage node, driven one at a time, so the neighbours count as ground
vstore0 xarr.x0.store 0 dc 0.825 ac 0
vstore1 xarr.x1.store 0 dc 0.825 ac 0
vstore2 xarr.x2.store 0 dc 0.825 ac 0
vstore3 xarr.x3.store 0 dc 0.825 ac 0
vstore4 xarr.x4.store 0 dc 0.825 ac 0
vstore5 xarr.x5.store 0 dc 0.825 ac 0
vstore6 xarr.x6.store 0 dc 0.825 ac 0
vstore7 xarr.x7.store 0 dc 0.825 ac 0
vstore8 xarr.x8.store 0 dc 0.825 ac 0
vstore9 xarr.x9.store 0 dc 0.825 ac 0
vstore10 xarr.x10.store 0 dc 0.825 ac 0
vstore11 xarr.x11.store 0 dc 0.825 ac 0
vstore12 xarr.x12.store 0 dc 0.825 ac 0
vstore13 xarr.x13.store 0 dc 0.825 ac 0
vstore14 xarr.x14.store 0 dc 0.825 ac 0
vstore15 xarr.x15.store 0 dc 0.825 ac 0

xarr inbus
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ rselb rselb rselb rselb rselb rselb rselb rselb rselb rselb rselb rselb rselb rselb rselb rselb
+ rbus vdd vddhv 0 lwb_array

.control
set worst = 0
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vstore$cell acmag = 1
  ac lin 1 1meg 1meg
  let femto = 1e15 * mag(i(vstore$cell)) / (2 * pi * 1e6)
  let larger = (femto gt $worst) * femto + (femto le $worst) * $worst
  set worst = "$&larger"
  echo "storage_ff_$cell = $&femto"
  alter vstore$cell acmag = 0
end
let storage_max_ff = $worst
print storage_max_ff
rusage time
.endc

.end
