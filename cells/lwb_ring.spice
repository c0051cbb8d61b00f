.subckt lwb_ring_latch en d aux c cb x q vdd vss
* input gate, nd = not(en and (d or aux))
* keep the enable pmos minimal, because it adds pull-up only when a stop gates the data
* and so moves the last two sampling instants of a stop early (40 ps at 0.6u)
xmnen nd en m1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmnd m1 d vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmnaux m1 aux vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmpen nd en vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpd nd d m2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpaux m2 aux vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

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

.ends lwb_ring_latch

.subckt lwb_ring_driver x q strb strbb vdd vss
* strb comes from the storage node and strbb from the output, one inverter later.
* the skew is the same in every cell, so the sampling instants keep their spacing.
* 1.5u/3u for about 20 fF of line and the cell switch gates
xmnstrb strb x vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmpstrb strb x vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmnstrbb strbb q vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmpstrbb strbb q vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends lwb_ring_driver

.subckt lwb_ring_flag strb next nextb clr flag flagb vdd vss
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

.subckt lwb_ring_nand8 a b c d e f g h y vdd vss
* the flags are one-hot and static, so a slow eight-high stack is fine
xmna y a k1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmnb k1 b k2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmnc k2 c k3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmnd k3 d k4 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmne k4 e k5 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmnf k5 f k6 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmng k6 g k7 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmnh k7 h vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmpa y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpb y b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpc y c vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpd y d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpe y e vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpf y f vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpg y g vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmph y h vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends lwb_ring_nand8

.subckt lwb_ring ph1 ph1b ph2 ph2b run rstb
+ strb0 strb1 strb2 strb3 strb4 strb5 strb6 strb7 strb8 strb9 strb10 strb11 strb12 strb13 strb14 strb15
+ strbb0 strbb1 strbb2 strbb3 strbb4 strbb5 strbb6 strbb7 strbb8 strbb9 strbb10 strbb11 strbb12 strbb13 strbb14 strbb15
+ pos0 pos1 pos2 pos3 vdd vss

* clock wires
xcph1 ph1 vss cparasitic c=20f
xcph1b ph1b vss cparasitic c=20f
xcph2 ph2 vss cparasitic c=20f
xcph2b ph2b vss cparasitic c=20f

* run retimed on both edges
* enm moves only while ph1 is high and ens only while ph2 is high, so an enable never changes under an open bank.
xrm1 vdd run vss ph2 ph2b rmx runm vdd vss lwb_ring_latch
xrm2 vdd runm vss ph1 ph1b enmx enm vdd vss lwb_ring_latch
xrs1 vdd run vss ph1 ph1b rsx runs vdd vss lwb_ring_latch
xrs2 vdd runs vss ph2 ph2b ensx ens vdd vss lwb_ring_latch
xcenm enm vss cparasitic c=20f
xcens ens vss cparasitic c=20f

* start latch
* master 0 takes the 1 in the first ph2 with enm high, and the ph1 after it clears the latch.
xrst vdd enm vss ph2 ph2b startedb started vdd vss lwb_ring_latch
xmnseta set rstb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnsetb set run vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpseta kset rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmpsetb set run kset vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmncleara clear startedb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnclearb clear ph1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpcleara kclear startedb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmpclearb clear ph1b kclear vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmnstarta start clear vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnstartb start startb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpstarta kstart clear vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmpstartb start startb kstart vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmnstartba startb set vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnstartbb startb start vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpstartba kstartb set vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmpstartbb startb start kstartb vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ring, master k strobing cell 2k and slave k cell 2k+1
xm0 enm s7 start ph2 ph2b mx0 m0 vdd vss lwb_ring_latch
xs0 ens m0 vss ph1 ph1b sx0 s0 vdd vss lwb_ring_latch
xm1 enm s0 vss ph2 ph2b mx1 m1 vdd vss lwb_ring_latch
xs1 ens m1 vss ph1 ph1b sx1 s1 vdd vss lwb_ring_latch
xm2 enm s1 vss ph2 ph2b mx2 m2 vdd vss lwb_ring_latch
xs2 ens m2 vss ph1 ph1b sx2 s2 vdd vss lwb_ring_latch
xm3 enm s2 vss ph2 ph2b mx3 m3 vdd vss lwb_ring_latch
xs3 ens m3 vss ph1 ph1b sx3 s3 vdd vss lwb_ring_latch
xm4 enm s3 vss ph2 ph2b mx4 m4 vdd vss lwb_ring_latch
xs4 ens m4 vss ph1 ph1b sx4 s4 vdd vss lwb_ring_latch
xm5 enm s4 vss ph2 ph2b mx5 m5 vdd vss lwb_ring_latch
xs5 ens m5 vss ph1 ph1b sx5 s5 vdd vss lwb_ring_latch
xm6 enm s5 vss ph2 ph2b mx6 m6 vdd vss lwb_ring_latch
xs6 ens m6 vss ph1 ph1b sx6 s6 vdd vss lwb_ring_latch
xm7 enm s6 vss ph2 ph2b mx7 m7 vdd vss lwb_ring_latch
xs7 ens m7 vss ph1 ph1b sx7 s7 vdd vss lwb_ring_latch

* strobe drivers
xdm0 mx0 m0 strb0 strbb0 vdd vss lwb_ring_driver
xds0 sx0 s0 strb1 strbb1 vdd vss lwb_ring_driver
xdm1 mx1 m1 strb2 strbb2 vdd vss lwb_ring_driver
xds1 sx1 s1 strb3 strbb3 vdd vss lwb_ring_driver
xdm2 mx2 m2 strb4 strbb4 vdd vss lwb_ring_driver
xds2 sx2 s2 strb5 strbb5 vdd vss lwb_ring_driver
xdm3 mx3 m3 strb6 strbb6 vdd vss lwb_ring_driver
xds3 sx3 s3 strb7 strbb7 vdd vss lwb_ring_driver
xdm4 mx4 m4 strb8 strbb8 vdd vss lwb_ring_driver
xds4 sx4 s4 strb9 strbb9 vdd vss lwb_ring_driver
xdm5 mx5 m5 strb10 strbb10 vdd vss lwb_ring_driver
xds5 sx5 s5 strb11 strbb11 vdd vss lwb_ring_driver
xdm6 mx6 m6 strb12 strbb12 vdd vss lwb_ring_driver
xds6 sx6 s6 strb13 strbb13 vdd vss lwb_ring_driver
xdm7 mx7 m7 strb14 strbb14 vdd vss lwb_ring_driver
xds7 sx7 s7 strb15 strbb15 vdd vss lwb_ring_driver

* newest sample flags, cleared by rstb low
xmnclr clr rstb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpclr clr rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xf0 strb0 strb1 strbb1 clr f0 fb0 vdd vss lwb_ring_flag
xf1 strb1 strb2 strbb2 clr f1 fb1 vdd vss lwb_ring_flag
xf2 strb2 strb3 strbb3 clr f2 fb2 vdd vss lwb_ring_flag
xf3 strb3 strb4 strbb4 clr f3 fb3 vdd vss lwb_ring_flag
xf4 strb4 strb5 strbb5 clr f4 fb4 vdd vss lwb_ring_flag
xf5 strb5 strb6 strbb6 clr f5 fb5 vdd vss lwb_ring_flag
xf6 strb6 strb7 strbb7 clr f6 fb6 vdd vss lwb_ring_flag
xf7 strb7 strb8 strbb8 clr f7 fb7 vdd vss lwb_ring_flag
xf8 strb8 strb9 strbb9 clr f8 fb8 vdd vss lwb_ring_flag
xf9 strb9 strb10 strbb10 clr f9 fb9 vdd vss lwb_ring_flag
xf10 strb10 strb11 strbb11 clr f10 fb10 vdd vss lwb_ring_flag
xf11 strb11 strb12 strbb12 clr f11 fb11 vdd vss lwb_ring_flag
xf12 strb12 strb13 strbb13 clr f12 fb12 vdd vss lwb_ring_flag
xf13 strb13 strb14 strbb14 clr f13 fb13 vdd vss lwb_ring_flag
xf14 strb14 strb15 strbb15 clr f14 fb14 vdd vss lwb_ring_flag
xf15 strb15 strb0 strbb0 clr f15 fb15 vdd vss lwb_ring_flag

* position encoder
xe0 fb1 fb3 fb5 fb7 fb9 fb11 fb13 fb15 pos0 vdd vss lwb_ring_nand8
xe1 fb2 fb3 fb6 fb7 fb10 fb11 fb14 fb15 pos1 vdd vss lwb_ring_nand8
xe2 fb4 fb5 fb6 fb7 fb12 fb13 fb14 fb15 pos2 vdd vss lwb_ring_nand8
xe3 fb8 fb9 fb10 fb11 fb12 fb13 fb14 fb15 pos3 vdd vss lwb_ring_nand8
.ends lwb_ring
