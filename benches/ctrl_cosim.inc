* Conversion control in d_cosim

.subckt ctrl_cosim vdd vss clk rst_n win0 win1 win2 win3 win4 win5 win6 win7
+ az ref trk boost lrst frz park code0 code1 code2 valid code_q0 code_q1 code_q2 valid_q done

* Sample the inputs at half the supply
ain [%vd(clk vss) %vd(rst_n vss) %vd(win7 vss) %vd(win6 vss) %vd(win5 vss) %vd(win4 vss)
+ %vd(win3 vss) %vd(win2 vss) %vd(win1 vss) %vd(win0 vss)]
+ [d_clk d_rst_n d_win7 d_win6 d_win5 d_win4 d_win3 d_win2 d_win1 d_win0] ctrl_in
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Run the RTL, vectors most significant bit first
actrl [d_clk d_rst_n d_win7 d_win6 d_win5 d_win4 d_win3 d_win2 d_win1 d_win0]
+ [d_az d_ref d_trk d_boost d_lrst_n d_frz d_park_n d_code2 d_code1 d_code0 d_valid
+ d_code_q2 d_code_q1 d_code_q0 d_valid_q d_done] ctrl_rtl
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl_cosim.vvp"] delay=10p

* Invert the latch reset and park back, high in the operating point as in reset
alrst d_lrst_n d_lrst ctrl_not
apark d_park_n d_park ctrl_not
.model ctrl_not d_inverter rise_delay=1p fall_delay=1p

* Drive the outputs between the rails
aout [d_az d_ref d_trk d_boost d_lrst d_frz d_park d_code2 d_code1 d_code0 d_valid
+ d_code_q2 d_code_q1 d_code_q0 d_valid_q d_done]
+ [%vd(a_az vss) %vd(a_ref vss) %vd(a_trk vss) %vd(a_boost vss) %vd(a_lrst vss) %vd(a_frz vss)
+ %vd(a_park vss) %vd(a_code2 vss) %vd(a_code1 vss) %vd(a_code0 vss) %vd(a_valid vss)
+ %vd(a_code_q2 vss) %vd(a_code_q1 vss) %vd(a_code_q0 vss) %vd(a_valid_q vss) %vd(a_done vss)] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.2n t_fall=0.2n

* Give each output a 1 kohm source impedance
raz a_az az 1k
rref a_ref ref 1k
rtrk a_trk trk 1k
rboost a_boost boost 1k
rlrst a_lrst lrst 1k
rfrz a_frz frz 1k
rpark a_park park 1k
rcode0 a_code0 code0 1k
rcode1 a_code1 code1 1k
rcode2 a_code2 code2 1k
rvalid a_valid valid 1k
rcode_q0 a_code_q0 code_q0 1k
rcode_q1 a_code_q1 code_q1 1k
rcode_q2 a_code_q2 code_q2 1k
rvalid_q a_valid_q valid_q 1k
rdone a_done done 1k

.ends ctrl_cosim
