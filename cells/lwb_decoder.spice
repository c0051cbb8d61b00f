.subckt lwb_decoder raddr0 raddr1 raddr2 raddr3 ren pre
+ rselb0 rselb1 rselb2 rselb3 rselb4 rselb5 rselb6 rselb7 rselb8 rselb9 rselb10 rselb11 rselb12 rselb13 rselb14 rselb15
+ preb vdd vddhv vss

* core gates
.subckt dec_inv y a vdd vss
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends dec_inv

* predecode driver, four stacks a line
.subckt dec_drive y a vdd vss
xn y a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends dec_drive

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

* vdd detector, low stays high until vdd reaches 0.74 to 0.87 v
* xf holds sense high while vdd is absent and lets go once xn wins, for 60 mv of hysteresis. at
* vdd 1.08 v xn carries 3.2x the load at sf_cold, and 0.7 to 1.1 ua flows once vdd is up. xc drags
* sense up with a fast vddhv ramp before the loads conduct. sense still falls over about 100 ns,
* so two inverters square it up before it reaches the shifters.
.subckt dec_detect low vdd vddhv vss
xn sense vdd vss vss sg13_hv_nmos w=0.7u l=1.5u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xp sense vss vddhv vddhv sg13_hv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xf sense ok vddhv vddhv sg13_hv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc vddhv sense cap_cmim w=5u l=5u
xin1 ok sense vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xip1 ok sense vddhv vddhv sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xin2 low ok vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xip2 low ok vddhv vddhv sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends dec_detect

* level shifter, yb low while a is high
* pull-downs carry 3.5x the cross-coupled pmos current at sf_cold (1.08 v gate against 3.6 v)
* xnr holds na low while vdd is absent, so yb powers up high
.subckt dec_shift yb a ab reset vddhv vss
xna nb a vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnb na ab vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnr na reset vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpa nb na vddhv vddhv sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpb na nb vddhv vddhv sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn1 yb na vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1 yb na vddhv vddhv sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends dec_shift

* row shifter with the row and gate folded in, yb low while lo and hi are both high
* at sf_cold the 5u stack carries 3.5x the current of xpa and each 2u pull-down 2.8x that of
* xpb. xpb is wider than in dec_shift because na carries two pull-downs and its slow rise sets
* the select delay. xnr holds na low while vdd is absent, so yb powers up high.
.subckt dec_select yb lo hi lob hib reset vddhv vss
xna nb lo stack vss sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xnb stack hi vss vss sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xnc na lob vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnd na hib vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnr na reset vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpa nb na vddhv vddhv sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpb na nb vddhv vddhv sg13_hv_pmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xn1 yb na vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1 yb na vddhv vddhv sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends dec_select

* address complements
xa0 a0b raddr0 vdd vss dec_inv
xa1 a1b raddr1 vdd vss dec_inv
xa2 a2b raddr2 vdd vss dec_inv
xa3 a3b raddr3 vdd vss dec_inv

* predecode in both polarities, low pair gated by ren
xlo0 lob0 ren a1b a0b vdd vss dec_nand3
xlo1 lob1 ren a1b raddr0 vdd vss dec_nand3
xlo2 lob2 ren raddr1 a0b vdd vss dec_nand3
xlo3 lob3 ren raddr1 raddr0 vdd vss dec_nand3
xhi0 hib0 a3b a2b vdd vss dec_nand2
xhi1 hib1 a3b raddr2 vdd vss dec_nand2
xhi2 hib2 raddr3 a2b vdd vss dec_nand2
xhi3 hib3 raddr3 raddr2 vdd vss dec_nand2
xlt0 lo0 lob0 vdd vss dec_drive
xlt1 lo1 lob1 vdd vss dec_drive
xlt2 lo2 lob2 vdd vss dec_drive
xlt3 lo3 lob3 vdd vss dec_drive
xht0 hi0 hib0 vdd vss dec_drive
xht1 hi1 hib1 vdd vss dec_drive
xht2 hi2 hib2 vdd vss dec_drive
xht3 hi3 hib3 vdd vss dec_drive

* row selects
xls0 rselb0 lo0 hi0 lob0 hib0 vddlow vddhv vss dec_select
xls1 rselb1 lo1 hi0 lob1 hib0 vddlow vddhv vss dec_select
xls2 rselb2 lo2 hi0 lob2 hib0 vddlow vddhv vss dec_select
xls3 rselb3 lo3 hi0 lob3 hib0 vddlow vddhv vss dec_select
xls4 rselb4 lo0 hi1 lob0 hib1 vddlow vddhv vss dec_select
xls5 rselb5 lo1 hi1 lob1 hib1 vddlow vddhv vss dec_select
xls6 rselb6 lo2 hi1 lob2 hib1 vddlow vddhv vss dec_select
xls7 rselb7 lo3 hi1 lob3 hib1 vddlow vddhv vss dec_select
xls8 rselb8 lo0 hi2 lob0 hib2 vddlow vddhv vss dec_select
xls9 rselb9 lo1 hi2 lob1 hib2 vddlow vddhv vss dec_select
xls10 rselb10 lo2 hi2 lob2 hib2 vddlow vddhv vss dec_select
xls11 rselb11 lo3 hi2 lob3 hib2 vddlow vddhv vss dec_select
xls12 rselb12 lo0 hi3 lob0 hib3 vddlow vddhv vss dec_select
xls13 rselb13 lo1 hi3 lob1 hib3 vddlow vddhv vss dec_select
xls14 rselb14 lo2 hi3 lob2 hib3 vddlow vddhv vss dec_select
xls15 rselb15 lo3 hi3 lob3 hib3 vddlow vddhv vss dec_select

* every shifter held deselected until vdd is up
xdet vddlow vdd vddhv vss dec_detect

* precharge
xpi preb_lv pre vdd vss dec_inv
xlsp preb pre preb_lv vddlow vddhv vss dec_shift
.ends lwb_decoder
