.subckt lwb_cell inbus strb strbb rselb rbus vdd vddhv vss

* sample switch
* the nmos is nearly off over the span at ss_cold, so the pmos sets ron (2.0k there at 0.70 v)
xsn inbus strb store vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsp inbus strbb store vdd sg13_lv_pmos w=6.4u l=0.13u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u

* half-size dummies
* each dummy shares the store diffusion of its switch, so only its outer strip is counted
xdn store strbb store vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0 ps=1.28u pd=0
xdp store strb store vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=0 ps=7.08u pd=0

* 97f nominal, so the node stays under 126f at cap wcs
* the top plate goes to vss because the model's plate resistance on a floating node stops the operating point
xcs vss store cap_cmim w=8u l=8u

* follower
xfol vss store source source sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* read changeover
* a wide select device keeps its drop from eating the read gain
xsel rbus rselb source vddhv sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xclamp source rselb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends lwb_cell
