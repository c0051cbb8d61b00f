.subckt lwb_bias vbn vbp vbpc vpre vddhv vss

* constant-gm core
xm1 vbn vbn vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2 vbp vbn src vss sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xr1 src vss vss rppd w=1u l=40u b=0
xm3 vbn vbp vddhv vddhv sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm4 vbp vbp vddhv vddhv sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* start-up
xm5 kick vss vddhv vddhv sg13_hv_pmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm6 kick vbn vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm7 vbp kick vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cascode gate
xm8 vbpc vbn vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm9 vbpc vbpc vddhv vddhv sg13_hv_pmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* precharge level
xm10 vpre vbp vddhv vddhv sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm11 mid mid vpre vpre sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm12 mid mid vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc1 vpre vss cap_cmim w=30u l=30u
.ends lwb_bias
