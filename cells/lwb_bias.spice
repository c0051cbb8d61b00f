.subckt lwb_bias vbn vbp vbpc vpre vddhv vss

* constant-gm core
xm1 core core sense vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2 pgate core src vss sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xr1 src vss vss rppd w=1u l=44u b=0
* small drop in the diode leg, so that its current can be read from a node voltage. the
* nmos mirrors off core carry the same drop
xr2 sense vss vss rppd w=1u l=4u b=0
xm3 core pgate vddhv vddhv sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm4 pgate pgate vddhv vddhv sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* start-up
xm5 kick vss vddhv vddhv sg13_hv_pmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm6 kick core vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm7 pgate kick vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* outputs
* vbn and vbp come from their own diodes outside the core loop, so that kicks from the ota
* and the bus load recover at a diode's gm instead of the slow loop
xm8 vbnc pgate vddhv vddhv sg13_hv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm9 vbn vbpc vbnc vddhv sg13_hv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm10 vbn vbn vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm11 vbp quiet deg1 vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr4 deg1 vss vss rppd w=1u l=4u b=0
xm12 vbp vbp vddhv vddhv sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* the load copies vbp straight onto rbus, so the core noise reaches it through a 1.3 mhz low-pass
xr3 core quiet vss rppd w=0.5u l=380u b=0
xc2 quiet vss cap_cmim w=20u l=20u
xc3 vbp vddhv cap_cmim w=25u l=25u

* cascode gate
xm13 vbpc core deg2 vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr5 deg2 vss vss rppd w=1u l=8u b=0
xm14 vbpc vbpc vddhv vddhv sg13_hv_pmos w=0.75u l=1u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u

* precharge level
* vpre is a copy of the cell follower, so the load current that flows in while preb is low leaves
* through its drain to vss. with the precharge switch standing in for the select device, rbus then
* waits where a mid-span cell would put it, at every corner
xm15 vprec pgate vddhv vddhv sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm16 vpre vbpc vprec vddhv sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm17 vss mid vpre vpre sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xc1 vpre vss cap_cmim w=10u l=10u

* mid-span gate level
* an nmos diode at the density of the vbn diode, 0.79 to 0.84 v over the corners
xm18 midc pgate vddhv vddhv sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm19 mid vbpc midc vddhv sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm20 mid mid vss vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc4 mid vss cap_cmim w=15u l=15u
.ends lwb_bias
