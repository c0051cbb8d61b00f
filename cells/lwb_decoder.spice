.subckt lwb_decoder raddr0 raddr1 raddr2 raddr3 ren pre
+ rselb0 rselb1 rselb2 rselb3 rselb4 rselb5 rselb6 rselb7 rselb8 rselb9 rselb10 rselb11 rselb12 rselb13 rselb14 rselb15
+ preb vdd vddhv vss

* core gates
.subckt dec_inv y a vdd vss
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends dec_inv

.subckt dec_nand2 y a b vdd vss
xna y a mid vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xnb mid b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends dec_nand2

.subckt dec_nand3 y a b c vdd vss
xna y a mid1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnb mid1 b mid2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnc mid2 c vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpc y c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends dec_nand3

.subckt dec_nor2 y a b vdd vss
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpa mid a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb y b mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends dec_nor2

* level shifter, yb low while a is high
* pull-downs carry 3.5x the cross-coupled pmos current at sf_cold (1.08 v gate against 3.6 v)
.subckt dec_shift yb a ab vddhv vss
xna nb a vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnb na ab vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpa nb na vddhv vddhv sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpb na nb vddhv vddhv sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn1 yb na vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1 yb na vddhv vddhv sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends dec_shift

* address complements
xa0 a0b raddr0 vdd vss dec_inv
xa1 a1b raddr1 vdd vss dec_inv
xa2 a2b raddr2 vdd vss dec_inv
xa3 a3b raddr3 vdd vss dec_inv

* predecode, low pair gated by ren
xlo0 lob0 ren a1b a0b vdd vss dec_nand3
xlo1 lob1 ren a1b raddr0 vdd vss dec_nand3
xlo2 lob2 ren raddr1 a0b vdd vss dec_nand3
xlo3 lob3 ren raddr1 raddr0 vdd vss dec_nand3
xhi0 hib0 a3b a2b vdd vss dec_nand2
xhi1 hib1 a3b raddr2 vdd vss dec_nand2
xhi2 hib2 raddr3 a2b vdd vss dec_nand2
xhi3 hib3 raddr3 raddr2 vdd vss dec_nand2

* row selects
xs0 sel0 lob0 hib0 vdd vss dec_nor2
xsb0 selb0 sel0 vdd vss dec_inv
xls0 rselb0 sel0 selb0 vddhv vss dec_shift
xs1 sel1 lob1 hib0 vdd vss dec_nor2
xsb1 selb1 sel1 vdd vss dec_inv
xls1 rselb1 sel1 selb1 vddhv vss dec_shift
xs2 sel2 lob2 hib0 vdd vss dec_nor2
xsb2 selb2 sel2 vdd vss dec_inv
xls2 rselb2 sel2 selb2 vddhv vss dec_shift
xs3 sel3 lob3 hib0 vdd vss dec_nor2
xsb3 selb3 sel3 vdd vss dec_inv
xls3 rselb3 sel3 selb3 vddhv vss dec_shift
xs4 sel4 lob0 hib1 vdd vss dec_nor2
xsb4 selb4 sel4 vdd vss dec_inv
xls4 rselb4 sel4 selb4 vddhv vss dec_shift
xs5 sel5 lob1 hib1 vdd vss dec_nor2
xsb5 selb5 sel5 vdd vss dec_inv
xls5 rselb5 sel5 selb5 vddhv vss dec_shift
xs6 sel6 lob2 hib1 vdd vss dec_nor2
xsb6 selb6 sel6 vdd vss dec_inv
xls6 rselb6 sel6 selb6 vddhv vss dec_shift
xs7 sel7 lob3 hib1 vdd vss dec_nor2
xsb7 selb7 sel7 vdd vss dec_inv
xls7 rselb7 sel7 selb7 vddhv vss dec_shift
xs8 sel8 lob0 hib2 vdd vss dec_nor2
xsb8 selb8 sel8 vdd vss dec_inv
xls8 rselb8 sel8 selb8 vddhv vss dec_shift
xs9 sel9 lob1 hib2 vdd vss dec_nor2
xsb9 selb9 sel9 vdd vss dec_inv
xls9 rselb9 sel9 selb9 vddhv vss dec_shift
xs10 sel10 lob2 hib2 vdd vss dec_nor2
xsb10 selb10 sel10 vdd vss dec_inv
xls10 rselb10 sel10 selb10 vddhv vss dec_shift
xs11 sel11 lob3 hib2 vdd vss dec_nor2
xsb11 selb11 sel11 vdd vss dec_inv
xls11 rselb11 sel11 selb11 vddhv vss dec_shift
xs12 sel12 lob0 hib3 vdd vss dec_nor2
xsb12 selb12 sel12 vdd vss dec_inv
xls12 rselb12 sel12 selb12 vddhv vss dec_shift
xs13 sel13 lob1 hib3 vdd vss dec_nor2
xsb13 selb13 sel13 vdd vss dec_inv
xls13 rselb13 sel13 selb13 vddhv vss dec_shift
xs14 sel14 lob2 hib3 vdd vss dec_nor2
xsb14 selb14 sel14 vdd vss dec_inv
xls14 rselb14 sel14 selb14 vddhv vss dec_shift
xs15 sel15 lob3 hib3 vdd vss dec_nor2
xsb15 selb15 sel15 vdd vss dec_inv
xls15 rselb15 sel15 selb15 vddhv vss dec_shift

* precharge
xpi preb_lv pre vdd vss dec_inv
xlsp preb pre preb_lv vddhv vss dec_shift
.ends lwb_decoder
