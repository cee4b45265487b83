saawta output hold and settling

.include ../circuits/wta_slice.spice
.include ../circuits/wta_array.spice
.include ../circuits/wta_extractor.spice
.include ../circuits/wta_latch.spice
.include ../circuits/wta_follower.spice
.include ../circuits/wta_bias.spice
.include ../circuits/wta_drivers.spice
.include ../circuits/saawta.spice
.include ctrl_cosim.inc

* supply, clock, reset and reference current
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 1n 0.2n 0.2n 2.925n 6.25n)
vrst rst_n 0 pwl(0 0 20n 0 20.2n {vdd})
vref_supply ref_supply 0 {vdd}
iref ref_supply iref 10u

* inputs from 5 kohm, full-range steps just after done
vin0 src0 0 pwl(0n 1.1800 133n 1.1800 134n 0.8000 233n 0.8000 234n 1.1800 333n 1.1800 334n 0.8000 433n 0.8000 434n 1.1800 533n 1.1800 534n 0.8000 633n 0.8000 634n 1.1800)
vin1 src1 0 pwl(0n 1.1800 133n 1.1800 134n 0.8000 233n 0.8000 234n 1.1800 333n 1.1800 334n 0.8000 433n 0.8000 434n 1.2000 533n 1.2000 534n 0.8000 633n 0.8000 634n 1.1800)
vin2 src2 0 pwl(0n 1.1800 133n 1.1800 134n 0.8000 233n 0.8000 234n 1.2000 333n 1.2000 334n 0.8000 433n 0.8000 434n 1.1800 533n 1.1800 534n 0.8000 633n 0.8000 634n 1.1800)
vin3 src3 0 pwl(0n 1.2000 133n 1.2000 134n 0.8000 233n 0.8000 234n 1.1800 333n 1.1800 334n 0.8000 433n 0.8000 434n 1.1800 533n 1.1800 534n 0.8000 633n 0.8000 634n 1.1800)
vin4 src4 0 pwl(0n 1.1800 133n 1.1800 134n 0.8000 233n 0.8000 234n 1.1800 333n 1.1800 334n 0.8000 433n 0.8000 434n 1.1800 533n 1.1800 534n 0.8200 633n 0.8200 634n 1.1800)
vin5 src5 0 pwl(0n 1.1800 133n 1.1800 134n 0.8200 233n 0.8200 234n 1.1800 333n 1.1800 334n 0.8000 433n 0.8000 434n 1.1800 533n 1.1800 534n 0.8000 633n 0.8000 634n 1.1800)
vin6 src6 0 pwl(0n 1.1800 133n 1.1800 134n 0.8000 233n 0.8000 234n 1.1800 333n 1.1800 334n 0.8200 433n 0.8200 434n 1.1800 533n 1.1800 534n 0.8000 633n 0.8000 634n 1.1800)
vin7 src7 0 pwl(0n 1.1800 133n 1.1800 134n 0.8000 233n 0.8000 234n 1.1800 333n 1.1800 334n 0.8000 433n 0.8000 434n 1.1800 533n 1.1800 534n 0.8000 633n 0.8000 634n 1.2000)
rs0 src0 in0 5k
rs1 src1 in1 5k
rs2 src2 in2 5k
rs3 src3 in3 5k
rs4 src4 in4 5k
rs5 src5 in5 5k
rs6 src6 in6 5k
rs7 src7 in7 5k

* conversion control and macro, 1 pF on the output
xctrl vdd 0 clk rst_n win0 win1 win2 win3 win4 win5 win6 win7 az ref trk boost lrst frz park
+ code0 code1 code2 valid code_q0 code_q1 code_q2 valid_q done ctrl_cosim
xdut vdd 0 in0 in1 in2 in3 in4 in5 in6 in7 iref out az ref trk boost lrst frz park
+ win0 win1 win2 win3 win4 win5 win6 win7 saawta
cload out 0 1p

.option klu

.control
set num_threads=1
save v(vdd) v(out) v(valid) v(done) v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7)
tran 0.1n 728n

* levels and worst figures
let half = 0.5*v(vdd)[length(v(vdd))-1]
let limit = 15m
let settle = 0
let hold = 0

* settle after each decision, preset so that a missing edge or an unsettled out reads 1000 ns
let tv_c1 = 1
meas tran tv_c1 when v(valid)=$&half rise=1 td=171.875n
let error = abs(v(out) - v(in5))*(time gt tv_c1)*(time lt 225.7n)
let peak_c1 = 1
meas tran peak_c1 max error from=126n to=225.7n
let last_c1 = 1
meas tran last_c1 find error at=225.5n
let ts_c1 = 1
meas tran ts_c1 when error=$&limit fall=last
let ok = (last_c1 lt limit)*(tv_c1 lt 1)
let settle_c1 = ((ts_c1 - tv_c1)*1e9*(peak_c1 gt limit)*ok + 1000*(1 - ok))
let settle = settle + (settle_c1 - settle)*(settle_c1 gt settle)
echo "out_settle_c1 = $&settle_c1"
let tv_c2 = 1
meas tran tv_c2 when v(valid)=$&half rise=1 td=271.875n
let error = abs(v(out) - v(in2))*(time gt tv_c2)*(time lt 325.7n)
let peak_c2 = 1
meas tran peak_c2 max error from=226n to=325.7n
let last_c2 = 1
meas tran last_c2 find error at=325.5n
let ts_c2 = 1
meas tran ts_c2 when error=$&limit fall=last
let ok = (last_c2 lt limit)*(tv_c2 lt 1)
let settle_c2 = ((ts_c2 - tv_c2)*1e9*(peak_c2 gt limit)*ok + 1000*(1 - ok))
let settle = settle + (settle_c2 - settle)*(settle_c2 gt settle)
echo "out_settle_c2 = $&settle_c2"
let tv_c3 = 1
meas tran tv_c3 when v(valid)=$&half rise=1 td=371.875n
let error = abs(v(out) - v(in6))*(time gt tv_c3)*(time lt 425.7n)
let peak_c3 = 1
meas tran peak_c3 max error from=326n to=425.7n
let last_c3 = 1
meas tran last_c3 find error at=425.5n
let ts_c3 = 1
meas tran ts_c3 when error=$&limit fall=last
let ok = (last_c3 lt limit)*(tv_c3 lt 1)
let settle_c3 = ((ts_c3 - tv_c3)*1e9*(peak_c3 gt limit)*ok + 1000*(1 - ok))
let settle = settle + (settle_c3 - settle)*(settle_c3 gt settle)
echo "out_settle_c3 = $&settle_c3"
let tv_c4 = 1
meas tran tv_c4 when v(valid)=$&half rise=1 td=471.875n
let error = abs(v(out) - v(in1))*(time gt tv_c4)*(time lt 525.7n)
let peak_c4 = 1
meas tran peak_c4 max error from=426n to=525.7n
let last_c4 = 1
meas tran last_c4 find error at=525.5n
let ts_c4 = 1
meas tran ts_c4 when error=$&limit fall=last
let ok = (last_c4 lt limit)*(tv_c4 lt 1)
let settle_c4 = ((ts_c4 - tv_c4)*1e9*(peak_c4 gt limit)*ok + 1000*(1 - ok))
let settle = settle + (settle_c4 - settle)*(settle_c4 gt settle)
echo "out_settle_c4 = $&settle_c4"
let tv_c5 = 1
meas tran tv_c5 when v(valid)=$&half rise=1 td=571.875n
let error = abs(v(out) - v(in4))*(time gt tv_c5)*(time lt 625.7n)
let peak_c5 = 1
meas tran peak_c5 max error from=526n to=625.7n
let last_c5 = 1
meas tran last_c5 find error at=625.5n
let ts_c5 = 1
meas tran ts_c5 when error=$&limit fall=last
let ok = (last_c5 lt limit)*(tv_c5 lt 1)
let settle_c5 = ((ts_c5 - tv_c5)*1e9*(peak_c5 gt limit)*ok + 1000*(1 - ok))
let settle = settle + (settle_c5 - settle)*(settle_c5 gt settle)
echo "out_settle_c5 = $&settle_c5"
let tv_c6 = 1
meas tran tv_c6 when v(valid)=$&half rise=1 td=671.875n
let error = abs(v(out) - v(in7))*(time gt tv_c6)*(time lt 725.7n)
let peak_c6 = 1
meas tran peak_c6 max error from=626n to=725.7n
let last_c6 = 1
meas tran last_c6 find error at=725.5n
let ts_c6 = 1
meas tran ts_c6 when error=$&limit fall=last
let ok = (last_c6 lt limit)*(tv_c6 lt 1)
let settle_c6 = ((ts_c6 - tv_c6)*1e9*(peak_c6 gt limit)*ok + 1000*(1 - ok))
let settle = settle + (settle_c6 - settle)*(settle_c6 gt settle)
echo "out_settle_c6 = $&settle_c6"

* compare out with the last winner from done to the next decision, preset to fail
let held_c1 = -10
meas tran held_c1 find v(in5) at=225.7n
let td_c1 = 1
meas tran td_c1 when v(done)=$&half rise=1 td=226n
let hi_c1 = 10
let lo_c1 = -10
meas tran hi_c1 max v(out) from=$&td_c1 to=$&tv_c2
meas tran lo_c1 min v(out) from=$&td_c1 to=$&tv_c2
let hold_c1 = 1e3*((hi_c1 - held_c1)*(hi_c1 - held_c1 gt held_c1 - lo_c1) + (held_c1 - lo_c1)*(hi_c1 - held_c1 le held_c1 - lo_c1))
let hold = hold + (hold_c1 - hold)*(hold_c1 gt hold)
echo "out_hold_c1 = $&hold_c1"
let held_c2 = -10
meas tran held_c2 find v(in2) at=325.7n
let td_c2 = 1
meas tran td_c2 when v(done)=$&half rise=1 td=326n
let hi_c2 = 10
let lo_c2 = -10
meas tran hi_c2 max v(out) from=$&td_c2 to=$&tv_c3
meas tran lo_c2 min v(out) from=$&td_c2 to=$&tv_c3
let hold_c2 = 1e3*((hi_c2 - held_c2)*(hi_c2 - held_c2 gt held_c2 - lo_c2) + (held_c2 - lo_c2)*(hi_c2 - held_c2 le held_c2 - lo_c2))
let hold = hold + (hold_c2 - hold)*(hold_c2 gt hold)
echo "out_hold_c2 = $&hold_c2"
let held_c3 = -10
meas tran held_c3 find v(in6) at=425.7n
let td_c3 = 1
meas tran td_c3 when v(done)=$&half rise=1 td=426n
let hi_c3 = 10
let lo_c3 = -10
meas tran hi_c3 max v(out) from=$&td_c3 to=$&tv_c4
meas tran lo_c3 min v(out) from=$&td_c3 to=$&tv_c4
let hold_c3 = 1e3*((hi_c3 - held_c3)*(hi_c3 - held_c3 gt held_c3 - lo_c3) + (held_c3 - lo_c3)*(hi_c3 - held_c3 le held_c3 - lo_c3))
let hold = hold + (hold_c3 - hold)*(hold_c3 gt hold)
echo "out_hold_c3 = $&hold_c3"
let held_c4 = -10
meas tran held_c4 find v(in1) at=525.7n
let td_c4 = 1
meas tran td_c4 when v(done)=$&half rise=1 td=526n
let hi_c4 = 10
let lo_c4 = -10
meas tran hi_c4 max v(out) from=$&td_c4 to=$&tv_c5
meas tran lo_c4 min v(out) from=$&td_c4 to=$&tv_c5
let hold_c4 = 1e3*((hi_c4 - held_c4)*(hi_c4 - held_c4 gt held_c4 - lo_c4) + (held_c4 - lo_c4)*(hi_c4 - held_c4 le held_c4 - lo_c4))
let hold = hold + (hold_c4 - hold)*(hold_c4 gt hold)
echo "out_hold_c4 = $&hold_c4"
let held_c5 = -10
meas tran held_c5 find v(in4) at=625.7n
let td_c5 = 1
meas tran td_c5 when v(done)=$&half rise=1 td=626n
let hi_c5 = 10
let lo_c5 = -10
meas tran hi_c5 max v(out) from=$&td_c5 to=$&tv_c6
meas tran lo_c5 min v(out) from=$&td_c5 to=$&tv_c6
let hold_c5 = 1e3*((hi_c5 - held_c5)*(hi_c5 - held_c5 gt held_c5 - lo_c5) + (held_c5 - lo_c5)*(hi_c5 - held_c5 le held_c5 - lo_c5))
let hold = hold + (hold_c5 - hold)*(hold_c5 gt hold)
echo "out_hold_c5 = $&hold_c5"
echo "out_settle = $&settle"
echo "out_hold = $&hold"
.endc

.end

