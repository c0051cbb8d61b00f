.subckt lwb_ring_latch en d aux c cb q tap tapout vdd vss
* input gate, nd = not(en and (d or aux))
xmnen nd en m1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmnd m1 d vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmnaux m1 aux vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmpen nd en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmpd nd d m2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmpaux m2 aux vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* pass gate and output
xmntg nd c x vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmptg nd cb x vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnout q x vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmpout q x vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* keeper, off while transparent
xmpka k1 q vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmpkb x c k1 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmnka x cb k2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnkb k2 q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* tap gate, the start latch in slave 0 and an equal load elsewhere
xmnta tapout q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmntb tapout tap vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpta t1 tap vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmptb tapout q t1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends lwb_ring_latch

.subckt lwb_ring_driver q strb strbb vdd vss
xmna a q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpa a q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnpass q vdd b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmppass q vss b vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnstrb strb a vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmpstrb strb a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmnstrbb strbb b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmpstrbb strbb b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends lwb_ring_driver

.subckt lwb_ring_flag strb next nextb clr flag vdd vss
* set while strb is high and the next strobe low
xmnsa flagb strb k1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmnsb k1 nextb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmnsf flagb flag vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpsa k2 strb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmpsb k2 nextb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmpsf flagb flag k2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* reset by the next strobe or by clr
xmnra flag next vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnrb flag flagb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnrc flag clr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpra k3 next vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xmprb k4 flagb k3 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xmprc flag clr k4 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
.ends lwb_ring_flag

.subckt lwb_ring_or8 a b c d e f g h y vdd vss
xmna u a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnb u b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnc u c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnd u d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpa k11 a vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmpb k12 b k11 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmpc k13 c k12 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmpd u d k13 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmne v e vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnf v f vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmng v g vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnh v h vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpe k21 e vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmpf k22 f k21 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmpg k23 g k22 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmph v h k23 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmnya y u k5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmnyb k5 v vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmpya y u vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmpyb y v vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends lwb_ring_or8

.subckt lwb_ring ph1 ph1b ph2 ph2b run rstb
+ strb0 strb1 strb2 strb3 strb4 strb5 strb6 strb7 strb8 strb9 strb10 strb11 strb12 strb13 strb14 strb15
+ strbb0 strbb1 strbb2 strbb3 strbb4 strbb5 strbb6 strbb7 strbb8 strbb9 strbb10 strbb11 strbb12 strbb13 strbb14 strbb15
+ pos0 pos1 pos2 pos3 vdd vss

* clock wires
xcph1 ph1 vss cparasitic c=20f
xcph1b ph1b vss cparasitic c=20f
xcph2 ph2 vss cparasitic c=20f
xcph2b ph2b vss cparasitic c=20f

* run retimed on both edges; enm moves only while ph1 is high, ens only while ph2 is high
xrm1 vdd run vss ph2 ph2b runm enm1 vss vdd vss lwb_ring_latch
xrm2 vdd runm vss ph1 ph1b enm enm2 vss vdd vss lwb_ring_latch
xrs1 vdd run vss ph1 ph1b runs ens1 vss vdd vss lwb_ring_latch
xrs2 vdd runs vss ph2 ph2b ens ens2 vss vdd vss lwb_ring_latch
xcenm enm vss cparasitic c=20f
xcens ens vss cparasitic c=20f

* start latch, set by rstb low with run low, cleared by slave 0
xmnseta set rstb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnsetb set run vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpseta k1 rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmpsetb set run k1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmnsta startb set vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnstb startb start vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpsta k2 set vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmpstb startb start k2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ring; master k strobes cell 2k, slave k cell 2k+1
xm0 enm s7 start ph2 ph2b m0 vss tm0 vdd vss lwb_ring_latch
xs0 ens m0 vss ph1 ph1b s0 startb start vdd vss lwb_ring_latch
xm1 enm s0 vss ph2 ph2b m1 vss tm1 vdd vss lwb_ring_latch
xs1 ens m1 vss ph1 ph1b s1 vss ts1 vdd vss lwb_ring_latch
xm2 enm s1 vss ph2 ph2b m2 vss tm2 vdd vss lwb_ring_latch
xs2 ens m2 vss ph1 ph1b s2 vss ts2 vdd vss lwb_ring_latch
xm3 enm s2 vss ph2 ph2b m3 vss tm3 vdd vss lwb_ring_latch
xs3 ens m3 vss ph1 ph1b s3 vss ts3 vdd vss lwb_ring_latch
xm4 enm s3 vss ph2 ph2b m4 vss tm4 vdd vss lwb_ring_latch
xs4 ens m4 vss ph1 ph1b s4 vss ts4 vdd vss lwb_ring_latch
xm5 enm s4 vss ph2 ph2b m5 vss tm5 vdd vss lwb_ring_latch
xs5 ens m5 vss ph1 ph1b s5 vss ts5 vdd vss lwb_ring_latch
xm6 enm s5 vss ph2 ph2b m6 vss tm6 vdd vss lwb_ring_latch
xs6 ens m6 vss ph1 ph1b s6 vss ts6 vdd vss lwb_ring_latch
xm7 enm s6 vss ph2 ph2b m7 vss tm7 vdd vss lwb_ring_latch
xs7 ens m7 vss ph1 ph1b s7 vss ts7 vdd vss lwb_ring_latch

* strobe drivers
xdm0 m0 strb0 strbb0 vdd vss lwb_ring_driver
xds0 s0 strb1 strbb1 vdd vss lwb_ring_driver
xdm1 m1 strb2 strbb2 vdd vss lwb_ring_driver
xds1 s1 strb3 strbb3 vdd vss lwb_ring_driver
xdm2 m2 strb4 strbb4 vdd vss lwb_ring_driver
xds2 s2 strb5 strbb5 vdd vss lwb_ring_driver
xdm3 m3 strb6 strbb6 vdd vss lwb_ring_driver
xds3 s3 strb7 strbb7 vdd vss lwb_ring_driver
xdm4 m4 strb8 strbb8 vdd vss lwb_ring_driver
xds4 s4 strb9 strbb9 vdd vss lwb_ring_driver
xdm5 m5 strb10 strbb10 vdd vss lwb_ring_driver
xds5 s5 strb11 strbb11 vdd vss lwb_ring_driver
xdm6 m6 strb12 strbb12 vdd vss lwb_ring_driver
xds6 s6 strb13 strbb13 vdd vss lwb_ring_driver
xdm7 m7 strb14 strbb14 vdd vss lwb_ring_driver
xds7 s7 strb15 strbb15 vdd vss lwb_ring_driver

* newest sample flags, cleared by rstb low
xmnclr clr rstb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpclr clr rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xf0 strb0 strb1 strbb1 clr f0 vdd vss lwb_ring_flag
xf1 strb1 strb2 strbb2 clr f1 vdd vss lwb_ring_flag
xf2 strb2 strb3 strbb3 clr f2 vdd vss lwb_ring_flag
xf3 strb3 strb4 strbb4 clr f3 vdd vss lwb_ring_flag
xf4 strb4 strb5 strbb5 clr f4 vdd vss lwb_ring_flag
xf5 strb5 strb6 strbb6 clr f5 vdd vss lwb_ring_flag
xf6 strb6 strb7 strbb7 clr f6 vdd vss lwb_ring_flag
xf7 strb7 strb8 strbb8 clr f7 vdd vss lwb_ring_flag
xf8 strb8 strb9 strbb9 clr f8 vdd vss lwb_ring_flag
xf9 strb9 strb10 strbb10 clr f9 vdd vss lwb_ring_flag
xf10 strb10 strb11 strbb11 clr f10 vdd vss lwb_ring_flag
xf11 strb11 strb12 strbb12 clr f11 vdd vss lwb_ring_flag
xf12 strb12 strb13 strbb13 clr f12 vdd vss lwb_ring_flag
xf13 strb13 strb14 strbb14 clr f13 vdd vss lwb_ring_flag
xf14 strb14 strb15 strbb15 clr f14 vdd vss lwb_ring_flag
xf15 strb15 strb0 strbb0 clr f15 vdd vss lwb_ring_flag

* position encoder
xe0 f1 f3 f5 f7 f9 f11 f13 f15 pos0 vdd vss lwb_ring_or8
xe1 f2 f3 f6 f7 f10 f11 f14 f15 pos1 vdd vss lwb_ring_or8
xe2 f4 f5 f6 f7 f12 f13 f14 f15 pos2 vdd vss lwb_ring_or8
xe3 f8 f9 f10 f11 f12 f13 f14 f15 pos3 vdd vss lwb_ring_or8
.ends lwb_ring
