* The cells of bench decision
* wta_array, extracted by Magic
.subckt wta_array a b
.ends
* wta_latch
.subckt wta_latch a b
.ends
* wta_bias
.subckt wta_bias a b
.ends
