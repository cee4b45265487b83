saawta loop stability

.include ../circuits/wta_follower.spice
.include ../circuits/wta_slice.spice
.include ../circuits/wta_array.spice
.include ../circuits/wta_extractor.spice
.include ../circuits/wta_bias.spice
.include ../circuits/wta_latch.spice
.include ../circuits/wta_drivers.spice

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
rpark 0 park 1k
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

xfollower vdd 0 ibn in0 in1 in2 in3 in4 in5 in6 in7 win0 win1 win2 win3 win4 win5 win6 win7 any park vbo out fb wta_follower

* Maximum extractor loop, on its own nodes and supply. Channel 0 wins clearly, and the
* output path's plate is held low as the follower holds it in every compare phase.

* supply and bias
vext ext_vdd 0 {vdd}
vext_ref ext_ref_supply 0 {vdd}
iext ext_ref_supply ext_iref 10u
rext_ibn ext_ibn 0 50k

* inputs through 5 kohm
vext_win ext_win 0 1.2
vext_lose ext_lose 0 0.8
rext_in0 ext_win ext_in0 5k
rext_in1 ext_lose ext_in1 5k
rext_in2 ext_lose ext_in2 5k
rext_in3 ext_lose ext_in3 5k
rext_in4 ext_lose ext_in4 5k
rext_in5 ext_lose ext_in5 5k
rext_in6 ext_lose ext_in6 5k
rext_in7 ext_lose ext_in7 5k
rext_vbo 0 ext_vbo 5k

* Start in the sample state, so that the follower's op sees every top plate at its drain
vext_az ext_az_source 0 pwl(0 {vdd} 40n {vdd} 40.2n 0)
vext_ref_switch ext_ref_source 0 pwl(0 {vdd} 40.3n {vdd} 40.5n 0)
vext_boost ext_boost_source 0 pwl(0 {vdd} 43n {vdd} 43.2n 0)
vext_trk ext_trk_source 0 pwl(0 0 43n 0 43.2n {vdd})
vext_lrst ext_lrst_source 0 {vdd}
vext_frz ext_frz_source 0 0
rext_az ext_az_source ext_az 1k
rext_ref ext_ref_source ext_ref 1k
rext_boost ext_boost_source ext_boost 1k
rext_trk ext_trk_source ext_trk 1k
rext_lrst ext_lrst_source ext_lrst 1k
rext_frz ext_frz_source ext_frz 1k

* Loop-gain probe between the winner's drain and its follower gates, where every path of the
* loop passes: a series voltage and a shunt current, each as an AC source and as fourteen tones
* from 5 to 300 MHz for the tone check (multiples of 5 MHz, so a 200 ns window holds whole
* periods, faded in from 73 ns).
.func fade(t) {min(1, max(0, (t - 73n)/5n))}
.func tones(t) {fade(t)*(sin(2*pi*5e6*t - 0.61) + sin(2*pi*10e6*t - 1.37) + sin(2*pi*15e6*t - 2.41)
+ + sin(2*pi*20e6*t) + sin(2*pi*40e6*t - 0.29) + sin(2*pi*60e6*t - 1.14)
+ + sin(2*pi*80e6*t - 2.57) + sin(2*pi*100e6*t - 4.57) + sin(2*pi*120e6*t - 7.14)
+ + sin(2*pi*140e6*t - 10.28) + sin(2*pi*160e6*t - 14.0) + sin(2*pi*200e6*t - 18.28)
+ + sin(2*pi*240e6*t - 23.14) + sin(2*pi*300e6*t - 28.56))}
vext_voltage_amplitude ext_voltage_amplitude 0 0
vext_current_amplitude ext_current_amplitude 0 0
bext_tone ext_tone 0 v = tones(time)
vext_meter ext_x0 ext_probe 0
bext_voltage ext_probe ext_series v = v(ext_voltage_amplitude)*v(ext_tone)
vext_series ext_series ext_g0 dc 0 ac 0
bext_current 0 ext_g0 i = v(ext_current_amplitude)*v(ext_tone)
iext_shunt 0 ext_g0 dc 0 ac 0

* Holds of the compare state for the AC run: each floating top plate, and vbn. The boost units
* sit on their own line vbb in the bias block and are off in the compare phase, so vbn stays
* within a millivolt through the race; it is held so that the AC run sees the transient's tail
* current exactly. Each source is set to its node's voltage in the transient and joined through
* 1 ohm before the AC run; in the transients the 1e15 ohm leaves the node free. The inductor
* holds the node at DC and leaves it floating above a few hertz, as it floats in the macro.
* The state is held 3 ns after the latch release, which comes 1.5 ticks (9.375 ns) after boost
* opens at 43 ns.
.param tone_check=0 compare_time=55.4n
.csparam tone_check={tone_check}
.csparam compare_time={compare_time}
.csparam supply={vdd}
vext_top0 ext_top0 0 0
vext_top1 ext_top1 0 0
vext_top2 ext_top2 0 0
vext_top3 ext_top3 0 0
vext_top4 ext_top4 0 0
vext_top5 ext_top5 0 0
vext_top6 ext_top6 0 0
vext_top7 ext_top7 0 0
vext_topo ext_topo 0 0
vext_vbn ext_vbn_hold 0 0
rext_top0 ext_top0 ext_held0 1e15
rext_top1 ext_top1 ext_held1 1e15
rext_top2 ext_top2 ext_held2 1e15
rext_top3 ext_top3 ext_held3 1e15
rext_top4 ext_top4 ext_held4 1e15
rext_top5 ext_top5 ext_held5 1e15
rext_top6 ext_top6 ext_held6 1e15
rext_top7 ext_top7 ext_held7 1e15
rext_topo ext_topo ext_heldo 1e15
rext_vbn ext_vbn_hold ext_vbn_held 1e15
lext_top0 ext_held0 xarray.xch0.top 1g
lext_top1 ext_held1 xarray.xch1.top 1g
lext_top2 ext_held2 xarray.xch2.top 1g
lext_top3 ext_held3 xarray.xch3.top 1g
lext_top4 ext_held4 xarray.xch4.top 1g
lext_top5 ext_held5 xarray.xch5.top 1g
lext_top6 ext_held6 xarray.xch6.top 1g
lext_top7 ext_held7 xarray.xch7.top 1g
lext_topo ext_heldo xarray.xout.top 1g
lext_vbn ext_vbn_held ext_iref 1g

xdrivers ext_vdd 0 ext_az ext_ref ext_trk ext_boost ext_lrst ext_frz
+ ext_fw0 ext_fw1 ext_fw2 ext_fw3 ext_fw4 ext_fw5 ext_fw6 ext_fw7
+ ext_az_n ext_az_p ext_ref_n ext_ref_p ext_trk_n ext_trk_p ext_bst ext_rst ext_hold ext_any wta_drivers
xarray ext_vdd 0 ext_in0 ext_in1 ext_in2 ext_in3 ext_in4 ext_in5 ext_in6 ext_in7 ext_vbo ext_vr
+ ext_x0 ext_x1 ext_x2 ext_x3 ext_x4 ext_x5 ext_x6 ext_x7 ext_xo ext_xr ext_vs ext_iref ext_vbb
+ ext_az_n ext_az_p ext_ref_n ext_ref_p ext_trk_n ext_trk_p ext_bst wta_array
xextractor ext_vdd 0 ext_x0 ext_x1 ext_x2 ext_x3 ext_x4 ext_x5 ext_x6 ext_x7 ext_xo
+ ext_g0 ext_x1 ext_x2 ext_x3 ext_x4 ext_x5 ext_x6 ext_x7 ext_vbp
+ ext_fd0 ext_fd1 ext_fd2 ext_fd3 ext_fd4 ext_fd5 ext_fd6 ext_fd7 wta_extractor
xbias ext_vdd 0 ext_iref ext_xr ext_vbp ext_ibn ext_vr ext_vbb wta_bias

* latches held clear as the extractor's loads
xlatch0 ext_vdd 0 ext_fd0 ext_vbp ext_rst ext_hold ext_fw0 wta_latch
xlatch1 ext_vdd 0 ext_fd1 ext_vbp ext_rst ext_hold ext_fw1 wta_latch
xlatch2 ext_vdd 0 ext_fd2 ext_vbp ext_rst ext_hold ext_fw2 wta_latch
xlatch3 ext_vdd 0 ext_fd3 ext_vbp ext_rst ext_hold ext_fw3 wta_latch
xlatch4 ext_vdd 0 ext_fd4 ext_vbp ext_rst ext_hold ext_fw4 wta_latch
xlatch5 ext_vdd 0 ext_fd5 ext_vbp ext_rst ext_hold ext_fw5 wta_latch
xlatch6 ext_vdd 0 ext_fd6 ext_vbp ext_rst ext_hold ext_fw6 wta_latch
xlatch7 ext_vdd 0 ext_fd7 ext_vbp ext_rst ext_hold ext_fw7 wta_latch

* wire loads as in the macro
cext_vbo ext_vbo 0 20f
cext_x0 ext_x0 0 10f
cext_x1 ext_x1 0 10f
cext_x2 ext_x2 0 10f
cext_x3 ext_x3 0 10f
cext_x4 ext_x4 0 10f
cext_x5 ext_x5 0 10f
cext_x6 ext_x6 0 10f
cext_x7 ext_x7 0 10f
cext_xo ext_xo 0 10f
cext_xr ext_xr 0 10f
cext_fd0 ext_fd0 0 5f
cext_fd1 ext_fd1 0 5f
cext_fd2 ext_fd2 0 5f
cext_fd3 ext_fd3 0 5f
cext_fd4 ext_fd4 0 5f
cext_fd5 ext_fd5 0 5f
cext_fd6 ext_fd6 0 5f
cext_fd7 ext_fd7 0 5f
cext_fw0 ext_fw0 0 15f
cext_fw1 ext_fw1 0 15f
cext_fw2 ext_fw2 0 15f
cext_fw3 ext_fw3 0 15f
cext_fw4 ext_fw4 0 15f
cext_fw5 ext_fw5 0 15f
cext_fw6 ext_fw6 0 15f
cext_fw7 ext_fw7 0 15f
cext_rst ext_rst 0 30f
cext_hold ext_hold 0 30f
cext_any ext_any 0 20f
cext_in0 ext_in0 0 20f
cext_in1 ext_in1 0 20f
cext_in2 ext_in2 0 20f
cext_in3 ext_in3 0 20f
cext_in4 ext_in4 0 20f
cext_in5 ext_in5 0 20f
cext_in6 ext_in6 0 20f
cext_in7 ext_in7 0 20f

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
  let follower_phase_margin = 180 + crossing_phase

  * fail the row on positive feedback or a wrong operating point
  if follower_dc_sign gt 0
    echo "positive DC loop gain"
    let follower_phase_margin = -180
  end
  if $state_ok = 0
    echo "operating point is not the closed-loop one"
    let follower_phase_margin = -180
  end
  if ugf_hz le 0
    let follower_phase_margin = -180
  end

  * benches/loop_gain.py folds both levels into phase_margin
  print follower_dc_sign follower_dc_gain_db follower_ugf_mhz follower_phase_margin
end

* maximum extractor loop
echo "maximum extractor loop, channel 0 at 1.2 V and the others at 0.8 V"

* Switch the follower's supply off, so that its open loop sits still in the transients below.
* Left powered, it makes them twenty times slower.
alter vdd dc = 0
alter vhigh dc = 0

* run into the compare phase with the top plates floating
save i(vext) v(ext_x0) v(ext_x1) v(xextractor.vc) v(xextractor.f) v(ext_vs) v(ext_vr) v(ext_iref)
+ v(xarray.xch0.top) v(xarray.xch1.top) v(xarray.xch2.top) v(xarray.xch3.top) v(xarray.xch4.top)
+ v(xarray.xch5.top) v(xarray.xch6.top) v(xarray.xch7.top) v(xarray.xout.top)
+ @m.xextractor.xload0.msky130_fd_pr__pfet_01v8_lvt[id] @m.xextractor.xloado.msky130_fd_pr__pfet_01v8_lvt[id]
let compare_stop = compare_time + 0.1n
let compare_earlier = compare_time - 2n
set compare_stop = $&compare_stop
set compare_earlier = $&compare_earlier
set compare_time = $&compare_time
tran 50p $compare_stop 40n

* print the compare state, by default 3 ns into the race
meas tran extractor_x0 find v(ext_x0) at = $compare_time
meas tran extractor_x0_earlier find v(ext_x0) at = $compare_earlier
meas tran extractor_x1 find v(ext_x1) at = $compare_time
meas tran extractor_vc find v(xextractor.vc) at = $compare_time
meas tran extractor_f find v(xextractor.f) at = $compare_time
meas tran extractor_vs find v(ext_vs) at = $compare_time
meas tran extractor_vr find v(ext_vr) at = $compare_time
meas tran extractor_vbn find v(ext_iref) at = $compare_time
* path currents from the extractor loads, because the array is probed by node only
meas tran extractor_winner_id find @m.xextractor.xload0.msky130_fd_pr__pfet_01v8_lvt[id] at = $compare_time
meas tran extractor_output_path_id find @m.xextractor.xloado.msky130_fd_pr__pfet_01v8_lvt[id] at = $compare_time
meas tran extractor_supply avg i(vext) from = $compare_earlier to = $compare_time
let extractor_drift_mv_per_ns = (extractor_x0 - extractor_x0_earlier) * 1000 / 2
let extractor_winner_ua = extractor_winner_id * 1e6
let extractor_output_path_ua = extractor_output_path_id * 1e6
let extractor_supply_ua = -extractor_supply * 1e6
print extractor_drift_mv_per_ns extractor_winner_ua extractor_output_path_ua extractor_supply_ua

* take the held values, which outlive the transient's plot as variables
meas tran top0 find v(xarray.xch0.top) at = $compare_time
meas tran top1 find v(xarray.xch1.top) at = $compare_time
meas tran top2 find v(xarray.xch2.top) at = $compare_time
meas tran top3 find v(xarray.xch3.top) at = $compare_time
meas tran top4 find v(xarray.xch4.top) at = $compare_time
meas tran top5 find v(xarray.xch5.top) at = $compare_time
meas tran top6 find v(xarray.xch6.top) at = $compare_time
meas tran top7 find v(xarray.xch7.top) at = $compare_time
meas tran topo find v(xarray.xout.top) at = $compare_time
set top0 = $&top0
set top1 = $&top1
set top2 = $&top2
set top3 = $&top3
set top4 = $&top4
set top5 = $&top5
set top6 = $&top6
set top7 = $&top7
set topo = $&topo
set vbn = $&extractor_vbn
set transient_x0 = $&extractor_x0

* hold the compare state and set the switches to it
alter vext_top0 dc = $top0
alter vext_top1 dc = $top1
alter vext_top2 dc = $top2
alter vext_top3 dc = $top3
alter vext_top4 dc = $top4
alter vext_top5 dc = $top5
alter vext_top6 dc = $top6
alter vext_top7 dc = $top7
alter vext_topo dc = $topo
alter vext_vbn dc = $vbn
alter rext_top0 = 1
alter rext_top1 = 1
alter rext_top2 = 1
alter rext_top3 = 1
alter rext_top4 = 1
alter rext_top5 = 1
alter rext_top6 = 1
alter rext_top7 = 1
alter rext_topo = 1
alter rext_vbn = 1
alter vext_az dc = 0
alter vext_ref_switch dc = 0
alter vext_boost dc = 0
alter vext_trk dc = $&supply

* The held state is the point that the transient still settles toward early in the race.
* benches/loop_gain.py fails the run where the winning drain is off by more than its bound.
op
let held_x0 = v(ext_x0)
let held_vc = v(xextractor.vc)
let held_f = v(xextractor.f)
let held_x0_error_mv = (held_x0 - $transient_x0) * 1000
print held_x0 held_vc held_f held_x0_error_mv

* Tian's two runs about it, series voltage then shunt current, from far below every pole
save ext_g0 vext_meter#branch
alter @vext_series[acmag] = 1
ac dec 20 1k 10g
let series_ratio = v(ext_g0)
set series_run = $curplot
alter @vext_series[acmag] = 0
alter @iext_shunt[acmag] = 1
ac dec 20 1k 10g
alter @iext_shunt[acmag] = 0
let series_ratio = {$series_run}.series_ratio
let shunt_ratio = i(vext_meter)
set wr_singlescale
set wr_vecnames
wrdata loop_ac.data series_ratio shunt_ratio

* Tone check, run on request with --at tone_check=1: the same loop from three transients about
* the held state, one without injection, one with the series tones and one with the shunt tones.
* benches/loop_gain.py takes each tone's phasors and compares them with the AC run.
if $&tone_check > 0.5
  echo "tone check about the held state"
  alter @vext_az[pwl] = [ 0 0 ]
  alter @vext_ref_switch[pwl] = [ 0 0 ]
  alter @vext_boost[pwl] = [ 0 0 ]
  alter @vext_trk[pwl] = [ 0 $&supply ]
  save ext_g0 vext_meter#branch ext_tone ext_x0
  tran 20p 300.1n 65n 20p
  meas tran tone_x0_start find v(ext_x0) at = 100n
  meas tran tone_x0_end find v(ext_x0) at = 300n
  linearize v(ext_g0) i(vext_meter) v(ext_tone)
  let reference_voltage = v(ext_g0)
  let reference_current = i(vext_meter)
  set reference = $curplot
  alter vext_voltage_amplitude dc = 0.3m
  tran 20p 300.1n 65n 20p
  linearize v(ext_g0) i(vext_meter) v(ext_tone)
  let voltage_response = v(ext_g0) - {$reference}.reference_voltage
  set voltage_run = $curplot
  alter vext_voltage_amplitude dc = 0
  alter vext_current_amplitude dc = 20n
  tran 20p 300.1n 65n 20p
  linearize v(ext_g0) i(vext_meter) v(ext_tone)
  alter vext_current_amplitude dc = 0
  let injected_voltage = 0.3m * v(ext_tone)
  let voltage_response = {$voltage_run}.voltage_response
  let injected_current = 20n * v(ext_tone)
  let current_response = i(vext_meter) - {$reference}.reference_current
  wrdata loop_tones.data injected_voltage voltage_response injected_current current_response
end
.endc

.end
