.subckt lwb_channel in vtest test clkp clkn run rstb raddr0 raddr1 raddr2 raddr3 ren pre
+ pos0 pos1 pos2 pos3 out vdd vddhv vss

* sampling side
xclk clkp clkn ph1 ph1b ph2 ph2b vdd vss lwb_clkgen
xring ph1 ph1b ph2 ph2b run rstb
+ strb0 strb1 strb2 strb3 strb4 strb5 strb6 strb7 strb8 strb9 strb10 strb11 strb12 strb13 strb14 strb15
+ strbb0 strbb1 strbb2 strbb3 strbb4 strbb5 strbb6 strbb7 strbb8 strbb9 strbb10 strbb11 strbb12 strbb13 strbb14 strbb15
+ pos0 pos1 pos2 pos3 vdd vss lwb_ring
xmux in vtest test inbus vdd vddhv vss lwb_inmux
xarr inbus
+ strb0 strb1 strb2 strb3 strb4 strb5 strb6 strb7 strb8 strb9 strb10 strb11 strb12 strb13 strb14 strb15
+ strbb0 strbb1 strbb2 strbb3 strbb4 strbb5 strbb6 strbb7 strbb8 strbb9 strbb10 strbb11 strbb12 strbb13 strbb14 strbb15
+ rselb0 rselb1 rselb2 rselb3 rselb4 rselb5 rselb6 rselb7 rselb8 rselb9 rselb10 rselb11 rselb12 rselb13 rselb14 rselb15
+ rbus vdd vddhv vss lwb_array

* read side
xdec raddr0 raddr1 raddr2 raddr3 ren pre
+ rselb0 rselb1 rselb2 rselb3 rselb4 rselb5 rselb6 rselb7 rselb8 rselb9 rselb10 rselb11 rselb12 rselb13 rselb14 rselb15
+ preb vdd vddhv vss lwb_decoder
xbias vbn vbp vbpc vpre vddhv vss lwb_bias
xbus rbus preb vpre vbp vbpc vddhv vss lwb_readbus
xota rbus out out vbn vddhv vss lwb_ota
.ends lwb_channel
