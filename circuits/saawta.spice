* saawta analog macro

.subckt saawta vdd vss in0 in1 in2 in3 in4 in5 in6 in7 iref out az ref trk boost lrst frz park
+ win0 win1 win2 win3 win4 win5 win6 win7

* switch drivers
xdrivers vdd vss az ref trk boost lrst frz win0 win1 win2 win3 win4 win5 win6 win7
+ az_n az_p ref_n ref_p trk_n trk_p bst rst hold any wta_drivers

* input array, tails biased from the iref diode, boost units from their own line
xarray vdd vss in0 in1 in2 in3 in4 in5 in6 in7 vbo vr x0 x1 x2 x3 x4 x5 x6 x7 xo xr vs iref vbb
+ az_n az_p ref_n ref_p trk_n trk_p bst wta_array

* maximum extractor
xextractor vdd vss x0 x1 x2 x3 x4 x5 x6 x7 xo x0 x1 x2 x3 x4 x5 x6 x7 vbp
+ fd0 fd1 fd2 fd3 fd4 fd5 fd6 fd7 wta_extractor

* winner latches
xlatch0 vdd vss fd0 vbp rst hold win0 wta_latch
xlatch1 vdd vss fd1 vbp rst hold win1 wta_latch
xlatch2 vdd vss fd2 vbp rst hold win2 wta_latch
xlatch3 vdd vss fd3 vbp rst hold win3 wta_latch
xlatch4 vdd vss fd4 vbp rst hold win4 wta_latch
xlatch5 vdd vss fd5 vbp rst hold win5 wta_latch
xlatch6 vdd vss fd6 vbp rst hold win6 wta_latch
xlatch7 vdd vss fd7 vbp rst hold win7 wta_latch

* output follower, in unity gain
xfollower vdd vss ibn in0 in1 in2 in3 in4 in5 in6 in7 win0 win1 win2 win3 win4 win5 win6 win7
+ any park vbo out out wta_follower

* bias and vr
xbias vdd vss iref xr vbp ibn vr vbb wta_bias

* estimated wire loads, output-path plate to the follower; the array's own rails come
* with its extraction
cw_vbo vbo vss 20f

* estimated wire loads, array to extractor and latches
cw_x0 x0 vss 10f
cw_x1 x1 vss 10f
cw_x2 x2 vss 10f
cw_x3 x3 vss 10f
cw_x4 x4 vss 10f
cw_x5 x5 vss 10f
cw_x6 x6 vss 10f
cw_x7 x7 vss 10f
cw_xo xo vss 10f
cw_xr xr vss 10f
cw_fd0 fd0 vss 5f
cw_fd1 fd1 vss 5f
cw_fd2 fd2 vss 5f
cw_fd3 fd3 vss 5f
cw_fd4 fd4 vss 5f
cw_fd5 fd5 vss 5f
cw_fd6 fd6 vss 5f
cw_fd7 fd7 vss 5f

* estimated wire loads, latch outputs and controls
cw_win0 win0 vss 15f
cw_win1 win1 vss 15f
cw_win2 win2 vss 15f
cw_win3 win3 vss 15f
cw_win4 win4 vss 15f
cw_win5 win5 vss 15f
cw_win6 win6 vss 15f
cw_win7 win7 vss 15f
cw_rst rst vss 30f
cw_hold hold vss 30f
cw_any any vss 20f
cw_park park vss 20f

* estimated wire loads, inputs to array and selector
cw_in0 in0 vss 20f
cw_in1 in1 vss 20f
cw_in2 in2 vss 20f
cw_in3 in3 vss 20f
cw_in4 in4 vss 20f
cw_in5 in5 vss 20f
cw_in6 in6 vss 20f
cw_in7 in7 vss 20f
cw_out out vss 20f

.ends saawta
