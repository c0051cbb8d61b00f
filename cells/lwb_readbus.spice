.subckt lwb_readbus rbus preb vpre vbp vbpc vddhv vss

* precharge
* preb swings the full vddhv, so rbus at 1.5 to 2.2 v always sees an on or an off gate
xm1 rbus preb vpre vddhv sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cascoded load, 24 to 46 ua over the corners
* xm2 keeps 0.2 v at ss_cold with rbus at 2.2 v
xm2 drain vbp vddhv vddhv sg13_hv_pmos w=23u l=1u ng=1 as=7.82p ad=7.82p ps=46.68u pd=46.68u
xm3 rbus vbpc drain vddhv sg13_hv_pmos w=23u l=1u ng=1 as=7.82p ad=7.82p ps=46.68u pd=46.68u

* bus wiring to the ota
xc1 rbus vss cparasitic c=20f
.ends lwb_readbus
