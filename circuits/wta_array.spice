* Input array

.subckt wta_array vdd vss in0 in1 in2 in3 in4 in5 in6 in7 vbo vr x0 x1 x2 x3 x4 x5 x6 x7 xo xr vs vbn vbb
+ az_n az_p ref_n ref_p trk_n trk_p bst

* end dummy, off with its plates held
xdummy_left vdd vss vr vr vss vss vss vss vdd vss vdd vss vss vdd vss wta_slice

* eight input channels
xch0 vdd vss in0 vr x0 vs vbn vbb az_n az_p ref_n ref_p trk_n trk_p bst wta_slice
xch1 vdd vss in1 vr x1 vs vbn vbb az_n az_p ref_n ref_p trk_n trk_p bst wta_slice
xch2 vdd vss in2 vr x2 vs vbn vbb az_n az_p ref_n ref_p trk_n trk_p bst wta_slice
xch3 vdd vss in3 vr x3 vs vbn vbb az_n az_p ref_n ref_p trk_n trk_p bst wta_slice
xch4 vdd vss in4 vr x4 vs vbn vbb az_n az_p ref_n ref_p trk_n trk_p bst wta_slice
xch5 vdd vss in5 vr x5 vs vbn vbb az_n az_p ref_n ref_p trk_n trk_p bst wta_slice
xch6 vdd vss in6 vr x6 vs vbn vbb az_n az_p ref_n ref_p trk_n trk_p bst wta_slice
xch7 vdd vss in7 vr x7 vs vbn vbb az_n az_p ref_n ref_p trk_n trk_p bst wta_slice

* output path, bottom plate driven by the follower block
xout vdd vss vbo vr xo vs vbn vbb az_n az_p ref_n ref_p trk_n trk_p bst wta_slice

* reference path, always sampling at ib/2 on its own source node
xref vdd vss vr vr xr ref_vs vbn vbb vdd vss vdd vss vss vdd vdd wta_slice

* end dummy, off with its plates held
xdummy_right vdd vss vr vr vss vss vss vss vdd vss vdd vss vss vdd vss wta_slice

.ends wta_array
