* The cells of bench droop
* lwb_array, extracted by Magic
.subckt lwb_array a b
.ends lwb_array
