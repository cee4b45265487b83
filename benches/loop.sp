saawta loop stability

.include ../circuits/wta_follower.spice

* supply and bias
vdd vdd 0 {vdd}
iref vdd ibn 10u

* inputs, channel 0 wins
vwin vwin 0 0.8
vrest vrest 0 1.0
rin0 vwin in0 5k
rin1 vrest in1 5k
rin2 vrest in2 5k
rin3 vrest in3 5k
rin4 vrest in4 5k
rin5 vrest in5 5k
rin6 vrest in6 5k
rin7 vrest in7 5k

* latch outputs
vhigh high 0 {vdd}
rwin0 high win0 1k
rany high any 1k
rwin1 0 win1 1k
rwin2 0 win2 1k
rwin3 0 win3 1k
rwin4 0 win4 1k
rwin5 0 win5 1k
rwin6 0 win6 1k
rwin7 0 win7 1k

* loads: output-path plate, output with wire
cplate vbo 0 0.3p
cload out 0 1p
cwire out 0 0.15p

* Break the loop at fb. The inductor closes it at DC, so the operating point is the
* closed-loop one, and the capacitor injects the stimulus above a few hertz.
lbreak out fb 1g
cinject fb inject 1
vinject inject 0 dc 0 ac 1

xfollower vdd 0 ibn in0 in1 in2 in3 in4 in5 in6 in7 win0 win1 win2 win3 win4 win5 win6 win7 any vbo out fb wta_follower

.control
set num_threads=1

foreach level 0.8 1.2
  echo "output follower loop, winner at $level V"
  alter vwin dc = $level

  * check the closed-loop operating point
  op
  let follower_offset_mv = (v(out) - v(in0)) * 1000
  let follower_supply_ua = -i(vdd) * 1e6
  print follower_offset_mv follower_supply_ua
  let state_ok = abs(follower_offset_mv) lt 50
  set state_ok = $&state_ok

  * sweep the loop gain
  ac dec 40 10 10g
  let loop = -v(out) / v(fb)
  let loop_db = db(loop)
  let loop_phase = cph(loop) * 180 / pi

  * take the low-frequency sign and gain
  let follower_dc_sign = 1
  if real(v(out)[0] / v(fb)[0]) lt 0
    let follower_dc_sign = -1
  end
  let follower_dc_gain_db = loop_db[0]

  * find the crossing, preset so that a failed measure reads as a failure
  let ugf_hz = 0
  let crossing_phase = -360
  meas ac ugf_hz when loop_db = 0 fall = 1
  meas ac crossing_phase find loop_phase at = ugf_hz
  let follower_ugf_mhz = ugf_hz / 1e6
  let phase_margin = 180 + crossing_phase

  * fail the row on positive feedback or a wrong operating point
  if follower_dc_sign gt 0
    echo "positive DC loop gain"
    let phase_margin = -180
  end
  if $state_ok = 0
    echo "operating point is not the closed-loop one"
    let phase_margin = -180
  end
  if ugf_hz le 0
    let phase_margin = -180
  end

  print follower_dc_sign follower_dc_gain_db follower_ugf_mhz phase_margin
end

* maximum extractor loop

.endc

.end
