.include lwb_cell.spice

.subckt lwb_array inbus
+ strb0 strb1 strb2 strb3 strb4 strb5 strb6 strb7 strb8 strb9 strb10 strb11 strb12 strb13 strb14 strb15
+ strbb0 strbb1 strbb2 strbb3 strbb4 strbb5 strbb6 strbb7 strbb8 strbb9 strbb10 strbb11 strbb12 strbb13 strbb14 strbb15
+ rselb0 rselb1 rselb2 rselb3 rselb4 rselb5 rselb6 rselb7 rselb8 rselb9 rselb10 rselb11 rselb12 rselb13 rselb14 rselb15
+ rbus vdd vddhv vss

* end dummies
xdl inbus vss vdd vddhv rbus vdd vddhv vss lwb_cell
xdr inbus vss vdd vddhv rbus vdd vddhv vss lwb_cell

* cells, cell 0 nearest the input mux
x0 inbus strb0 strbb0 rselb0 rbus vdd vddhv vss lwb_cell
x1 inbus strb1 strbb1 rselb1 rbus vdd vddhv vss lwb_cell
x2 inbus strb2 strbb2 rselb2 rbus vdd vddhv vss lwb_cell
x3 inbus strb3 strbb3 rselb3 rbus vdd vddhv vss lwb_cell
x4 inbus strb4 strbb4 rselb4 rbus vdd vddhv vss lwb_cell
x5 inbus strb5 strbb5 rselb5 rbus vdd vddhv vss lwb_cell
x6 inbus strb6 strbb6 rselb6 rbus vdd vddhv vss lwb_cell
x7 inbus strb7 strbb7 rselb7 rbus vdd vddhv vss lwb_cell
x8 inbus strb8 strbb8 rselb8 rbus vdd vddhv vss lwb_cell
x9 inbus strb9 strbb9 rselb9 rbus vdd vddhv vss lwb_cell
x10 inbus strb10 strbb10 rselb10 rbus vdd vddhv vss lwb_cell
x11 inbus strb11 strbb11 rselb11 rbus vdd vddhv vss lwb_cell
x12 inbus strb12 strbb12 rselb12 rbus vdd vddhv vss lwb_cell
x13 inbus strb13 strbb13 rselb13 rbus vdd vddhv vss lwb_cell
x14 inbus strb14 strbb14 rselb14 rbus vdd vddhv vss lwb_cell
x15 inbus strb15 strbb15 rselb15 rbus vdd vddhv vss lwb_cell

.ends lwb_array
