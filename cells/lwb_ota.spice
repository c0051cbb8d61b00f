.subckt lwb_ota inp inn out vbn vddhv vss

* input stage
* tail 8x the vbn diode, 80 ua at tt
xm1 tail vbn vss vss sg13_hv_nmos w=32u l=1u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xm2 x inp tail vss sg13_hv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm3 y inn tail vss sg13_hv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm4 x y vddhv vddhv sg13_hv_pmos w=24u l=0.4u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u
xm5 y y vddhv vddhv sg13_hv_pmos w=24u l=0.4u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u

* output stage, 200 ua at tt
* gm of xm6 sets the second pole against the 2 pf pad
xm6 out x vddhv vddhv sg13_hv_pmos w=120u l=0.4u ng=1 as=40.8p ad=40.8p ps=240.68u pd=240.68u
xm7 out vbn vss vss sg13_hv_nmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u

* compensation
* the zero of rz sits near the second pole: 63 to 107 mhz and 74 to 77 degrees over the corners
* and the read range
xr1 x z vss rppd w=1u l=8u b=0
xc1 z out cap_cmim w=25u l=25u
.ends lwb_ota
