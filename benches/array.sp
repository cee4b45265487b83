saawta drawn array in the macro

* The sign-off supplies wta_array, extracted; the other blocks stay schematic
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

* inputs from 5 kohm, each 20 mV high for its own conversion, changed after done
vin0 src0 0 pwl(0n 1.00 133n 1.00 134n 1.02 233n 1.02 234n 1.00)
vin1 src1 0 pwl(0n 1.00 233n 1.00 234n 1.02 333n 1.02 334n 1.00)
vin2 src2 0 pwl(0n 1.00 333n 1.00 334n 1.02 433n 1.02 434n 1.00)
vin3 src3 0 pwl(0n 1.00 433n 1.00 434n 1.02 533n 1.02 534n 1.00)
vin4 src4 0 pwl(0n 1.00 533n 1.00 534n 1.02 633n 1.02 634n 1.00)
vin5 src5 0 pwl(0n 1.00 633n 1.00 634n 1.02 733n 1.02 734n 1.00)
vin6 src6 0 pwl(0n 1.00 733n 1.00 734n 1.02 833n 1.02 834n 1.00)
vin7 src7 0 pwl(0n 1.02 133n 1.02 134n 1.00 833n 1.00 834n 1.02)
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
save v(vdd) v(code_q0) v(code_q1) v(code_q2) v(valid_q)
tran 0.2n 928n

* read the registered code before tick 0 of the next conversion
* Each figure starts at a failing value, so a measure that fails loses the channel.
let threshold = 0.5*v(vdd)[length(v(vdd))-1]
let won = 0
let channel = 0
while channel < 8
  let at = 224.125e-9 + channel*100e-9
  let bit0 = -1
  let bit1 = -1
  let bit2 = -1
  let valid_level = -1
  meas tran bit0 find v(code_q0) at=$&at
  meas tran bit1 find v(code_q1) at=$&at
  meas tran bit2 find v(code_q2) at=$&at
  meas tran valid_level find v(valid_q) at=$&at
  let valid = (valid_level gt threshold)*(bit0 ge 0)*(bit1 ge 0)*(bit2 ge 0)
  let code = (bit0 gt threshold) + 2*(bit1 gt threshold) + 4*(bit2 gt threshold)
  let won = won + valid*(code eq channel)
  let shown = code - 9*(1 - valid)
  echo "code_ch$&channel = $&shown"
  let channel = channel + 1
end
echo "channels_won = $&won"
.endc

.end
