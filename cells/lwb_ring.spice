.subckt lwb_ring_latch en d aux c cb x q vdd vss
* input gate, nd = not(en and (d or aux))
* the enable pull-up is split into one pmos across each series pull-up, because a single enable
* pmos from vdd to nd added drive while a stop gated the data. that moved the last two sampling
* instants of a stop 10 ps early at tt, and the split leaves 7 ps.
* the pull-down stack is 1.2u because at 0.6u a rising input took longer than half of a 1 ns clock
* to pull nd and x down at ss_cold, so the 1 arrived later at every stage and was lost in the first turn.
xmnen nd en m1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmnd m1 d vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmnaux m1 aux vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmpd nd d m2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpend nd en m2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpaux m2 aux vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpenaux m2 en vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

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

.subckt lwb_ring_sampler d c cb x q vdd vss
* an inverter in place of the ring latch's input gate, which needs less setup ahead of the closing
* phase edge and so leaves run more margin
xmnin nd d vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmpin nd d vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmntg nd c x vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmptg nd cb x vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnout q x vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmpout q x vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* keeper, off while transparent
xmpka k1 q vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmpkb x c k1 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmnka x cb k2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnkb k2 q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends lwb_ring_sampler

.subckt lwb_ring_driver x q strb strbb vdd vss
* strb comes from the storage node and strbb from the output, one inverter later.
* the skew is the same in every cell, so the sampling instants keep their spacing.
* 1.5u/3u for about 20 fF of line and the cell switch gates
xmnstrb strb x vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmpstrb strb x vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmnstrbb strbb q vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmpstrbb strbb q vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends lwb_ring_driver

.subckt lwb_ring_bit
+ set0 setnextb0 set1 setnextb1 set2 setnextb2 set3 setnextb3 set4 setnextb4 set5 setnextb5 set6 setnextb6 set7 setnextb7
+ reset0 resetnextb0 reset1 resetnextb1 reset2 resetnextb2 reset3 resetnextb3 reset4 resetnextb4 reset5 resetnextb5 reset6 resetnextb6 reset7 resetnextb7
+ clr pos vdd vss

* set while a strobe with the bit is high and the next strobe low
xmns0 qb set0 ks0 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmnsn0 ks0 setnextb0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmns1 qb set1 ks1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmnsn1 ks1 setnextb1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmns2 qb set2 ks2 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmnsn2 ks2 setnextb2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmns3 qb set3 ks3 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmnsn3 ks3 setnextb3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmns4 qb set4 ks4 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmnsn4 ks4 setnextb4 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmns5 qb set5 ks5 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmnsn5 ks5 setnextb5 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmns6 qb set6 ks6 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmnsn6 ks6 setnextb6 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmns7 qb set7 ks7 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmnsn7 ks7 setnextb7 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* reset likewise by the strobes without the bit, or cleared
xmnr0 q reset0 kr0 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmnrn0 kr0 resetnextb0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmnr1 q reset1 kr1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmnrn1 kr1 resetnextb1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmnr2 q reset2 kr2 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmnrn2 kr2 resetnextb2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmnr3 q reset3 kr3 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmnrn3 kr3 resetnextb3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmnr4 q reset4 kr4 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmnrn4 kr4 resetnextb4 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmnr5 q reset5 kr5 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmnrn5 kr5 resetnextb5 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmnr6 q reset6 kr6 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmnrn6 kr6 resetnextb6 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmnr7 q reset7 kr7 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmnrn7 kr7 resetnextb7 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmnclr q clr vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* keeper
* the minimum pmos lets a two-high stack flip the bit at ss_cold with margin
xmnkq q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpkq q qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmnkqb qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpkqb qb q vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

xmnout pos qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpout pos qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends lwb_ring_bit

.subckt lwb_ring ph1 ph1b ph2 ph2b run rstb
+ strb0 strb1 strb2 strb3 strb4 strb5 strb6 strb7 strb8 strb9 strb10 strb11 strb12 strb13 strb14 strb15
+ strbb0 strbb1 strbb2 strbb3 strbb4 strbb5 strbb6 strbb7 strbb8 strbb9 strbb10 strbb11 strbb12 strbb13 strbb14 strbb15
+ pos0 pos1 pos2 pos3 vdd vss

* clock wires
xcph1 ph1 vss cparasitic c=20f
xcph1b ph1b vss cparasitic c=20f
xcph2 ph2 vss cparasitic c=20f
xcph2b ph2b vss cparasitic c=20f

* run delay
* the two inverters delay run by the clock generator's delay less the sampler's setup, over the
* corners, so run is sampled 7 to 30 ps after each clock edge and a run launched a quarter period
* after an edge lands midway between two sampling instants. keep the delay short of that: a sampling
* instant ahead of the edge lets a second edge launch a strobe after run falls.
xmnrunb runb run vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmprunb runb run vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmnrundelayed rundelayed runb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmprundelayed rundelayed runb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* run retimed on both edges
* enm moves only while ph1 is high and ens only while ph2 is high, so an enable never changes under an open bank.
xrm1 rundelayed ph2 ph2b rmx runm vdd vss lwb_ring_sampler
xrm2 vdd runm vss ph1 ph1b enmx enm vdd vss lwb_ring_latch
xrs1 rundelayed ph1 ph1b rsx runs vdd vss lwb_ring_sampler
xrs2 vdd runs vss ph2 ph2b ensx ens vdd vss lwb_ring_latch

* enable drivers beside the latch outputs, for the wider enable gates of a bank
xmnenm enm enmx vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmpenm enm enmx vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmnens ens ensx vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmpens ens ensx vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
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

* position register, cleared by rstb low
xmnclr clr rstb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpclr clr rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpos0 strb1 strbb2 strb3 strbb4 strb5 strbb6 strb7 strbb8 strb9 strbb10 strb11 strbb12 strb13 strbb14 strb15 strbb0 strb0 strbb1 strb2 strbb3 strb4 strbb5 strb6 strbb7 strb8 strbb9 strb10 strbb11 strb12 strbb13 strb14 strbb15 clr pos0 vdd vss lwb_ring_bit
xpos1 strb2 strbb3 strb3 strbb4 strb6 strbb7 strb7 strbb8 strb10 strbb11 strb11 strbb12 strb14 strbb15 strb15 strbb0 strb0 strbb1 strb1 strbb2 strb4 strbb5 strb5 strbb6 strb8 strbb9 strb9 strbb10 strb12 strbb13 strb13 strbb14 clr pos1 vdd vss lwb_ring_bit
xpos2 strb4 strbb5 strb5 strbb6 strb6 strbb7 strb7 strbb8 strb12 strbb13 strb13 strbb14 strb14 strbb15 strb15 strbb0 strb0 strbb1 strb1 strbb2 strb2 strbb3 strb3 strbb4 strb8 strbb9 strb9 strbb10 strb10 strbb11 strb11 strbb12 clr pos2 vdd vss lwb_ring_bit
xpos3 strb8 strbb9 strb9 strbb10 strb10 strbb11 strb11 strbb12 strb12 strbb13 strb13 strbb14 strb14 strbb15 strb15 strbb0 strb0 strbb1 strb1 strbb2 strb2 strbb3 strb3 strbb4 strb4 strbb5 strb5 strbb6 strb6 strbb7 strb7 strbb8 clr pos3 vdd vss lwb_ring_bit
.ends lwb_ring
