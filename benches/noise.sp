saawta input-referred noise estimate

* The combined library, as the sign-off uses: the binned one in ngspice/ has no bin for W 116 um
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/wta_slice.spice
.include ../circuits/wta_array.spice
.include ../circuits/wta_extractor.spice
.include ../circuits/wta_bias.spice
.include ../circuits/wta_latch.spice
.include ../circuits/wta_drivers.spice
.param vdd=1.8
.temp 27

* supply and reference current
vdd vdd 0 {vdd}
vref_supply ref_supply 0 {vdd}
iref ref_supply iref 10u

* Channels 0 and 1 tie at 1.0 V and the other six sit 20 mV lower. The source resistors
* are noiseless, so the figure is the macro's own noise and not that of the pixel.
vin0 source0 0 dc 1.0 ac 1
vtie tie 0 1.0
vrest rest 0 0.98
rin0 source0 in0 5k noisy=0
rin1 tie in1 5k noisy=0
rin2 rest in2 5k noisy=0
rin3 rest in3 5k noisy=0
rin4 rest in4 5k noisy=0
rin5 rest in5 5k noisy=0
rin6 rest in6 5k noisy=0
rin7 rest in7 5k noisy=0
rvbo 0 vbo 5k noisy=0

* Switch controls: PWL for the transient, which samples until 40 ns and compares from
* 43 ns; the dc values, which .op and .noise use, are the compare state.
vaz az_source 0 dc 0 pwl(0 {vdd} 40n {vdd} 40.2n 0)
vref_switch ref_source 0 dc 0 pwl(0 {vdd} 40.3n {vdd} 40.5n 0)
vboost boost_source 0 dc 0 pwl(0 {vdd} 43n {vdd} 43.2n 0)
vtrk trk_source 0 dc {vdd} pwl(0 0 43n 0 43.2n {vdd})
vlrst lrst_source 0 {vdd}
vfrz frz_source 0 0
raz az_source az 1k noisy=0
rref ref_source ref 1k noisy=0
rboost boost_source boost 1k noisy=0
rtrk trk_source trk 1k noisy=0
rlrst lrst_source lrst 1k noisy=0
rfrz frz_source frz 1k noisy=0

* array, extractor, bias, and the latches held clear as the extractor's loads
xdrivers vdd 0 az ref trk boost lrst frz w0 w1 w2 w3 w4 w5 w6 w7
+ az_n az_p ref_n ref_p trk_n trk_p bst rst hold any wta_drivers
xarray vdd 0 in0 in1 in2 in3 in4 in5 in6 in7 vbo vr x0 x1 x2 x3 x4 x5 x6 x7 xo xr vs iref vbb
+ az_n az_p ref_n ref_p trk_n trk_p bst wta_array
xextractor vdd 0 x0 x1 x2 x3 x4 x5 x6 x7 xo x0 x1 x2 x3 x4 x5 x6 x7 vbp
+ fd0 fd1 fd2 fd3 fd4 fd5 fd6 fd7 wta_extractor
xbias vdd 0 iref xr vbp ibn vr vbb wta_bias
ribn ibn 0 50k noisy=0
xlatch0 vdd 0 fd0 vbp rst hold w0 wta_latch
xlatch1 vdd 0 fd1 vbp rst hold w1 wta_latch
xlatch2 vdd 0 fd2 vbp rst hold w2 wta_latch
xlatch3 vdd 0 fd3 vbp rst hold w3 wta_latch
xlatch4 vdd 0 fd4 vbp rst hold w4 wta_latch
xlatch5 vdd 0 fd5 vbp rst hold w5 wta_latch
xlatch6 vdd 0 fd6 vbp rst hold w6 wta_latch
xlatch7 vdd 0 fd7 vbp rst hold w7 wta_latch

* wire loads as in the macro
cw_vbo vbo 0 20f
cw_x0 x0 0 10f
cw_x1 x1 0 10f
cw_x2 x2 0 10f
cw_x3 x3 0 10f
cw_x4 x4 0 10f
cw_x5 x5 0 10f
cw_x6 x6 0 10f
cw_x7 x7 0 10f
cw_xo xo 0 10f
cw_xr xr 0 10f
cw_fd0 fd0 0 5f
cw_fd1 fd1 0 5f
cw_fd2 fd2 0 5f
cw_fd3 fd3 0 5f
cw_fd4 fd4 0 5f
cw_fd5 fd5 0 5f
cw_fd6 fd6 0 5f
cw_fd7 fd7 0 5f
cw_rst rst 0 30f
cw_hold hold 0 30f
cw_any any 0 20f
cw_in0 in0 0 20f
cw_in1 in1 0 20f
cw_in2 in2 0 20f
cw_in3 in3 0 20f
cw_in4 in4 0 20f
cw_in5 in5 0 20f
cw_in6 in6 0 20f
cw_in7 in7 0 20f

* Top-plate holds, open in the transient. For .noise they hold each floating gate through
* 1 Mohm at the value that the transient reached, noiseless so that they add nothing.
vhold0 hold0 0 0
vhold1 hold1 0 0
vhold2 hold2 0 0
vhold3 hold3 0 0
vhold4 hold4 0 0
vhold5 hold5 0 0
vhold6 hold6 0 0
vhold7 hold7 0 0
vholdo holdo 0 0
rhold0 hold0 xarray.xch0.top 1e15 noisy=0
rhold1 hold1 xarray.xch1.top 1e15 noisy=0
rhold2 hold2 xarray.xch2.top 1e15 noisy=0
rhold3 hold3 xarray.xch3.top 1e15 noisy=0
rhold4 hold4 xarray.xch4.top 1e15 noisy=0
rhold5 hold5 xarray.xch5.top 1e15 noisy=0
rhold6 hold6 xarray.xch6.top 1e15 noisy=0
rhold7 hold7 xarray.xch7.top 1e15 noisy=0
rholdo holdo xarray.xout.top 1e15 noisy=0

* Poly resistor check: an extractor load's degeneration resistor alone, fed by a test current
xpoly poly 0 0 sky130_fd_pr__res_high_po_0p35 l=2.75
ipoly 0 poly dc 0 ac 1

* Switch checks: each kind of transmission gate that is on in a phase, alone at its level,
* fed by a test current against a noiseless source
vlevel_trk level_trk 0 1.0
xtrk_n level_trk vdd sw_trk 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xtrk_p level_trk 0 sw_trk vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
itrk 0 sw_trk dc 0 ac 1
vlevel_az level_az 0 1.2
xaz_n level_az vdd sw_az 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xaz_p level_az 0 sw_az vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
iaz 0 sw_az dc 0 ac 1
vlevel_sel level_sel 0 1.0
xsel_n level_sel vdd sw_sel 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xsel_p level_sel 0 sw_sel vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
isel 0 sw_sel dc 0 ac 1

.control
set num_threads=1
set boltzmann = 1.380649e-23
set kelvin = 300.15
set capacitance = 0.52e-12

* Start in the sample phase, where every gate is defined and .op holds
alter vaz dc = 1.8
alter vref_switch dc = 1.8
alter vboost dc = 1.8
alter vtrk dc = 0

* Check that the poly resistor and the on switches make thermal noise, 4kTR at 1 MHz.
* Values pass between plots as variables, because a vector stays with its own plot, and
* each noise run leaves its integrated plot current, so the spectrum is the previous one.
ac lin 1 1meg 1meg
let ohm = abs(v(poly))
set poly_ohm = "$&ohm"
let ohm = abs(v(sw_trk))
set trk_ohm = "$&ohm"
let ohm = abs(v(sw_az))
set az_ohm = "$&ohm"
let ohm = abs(v(sw_sel))
set sel_ohm = "$&ohm"
noise v(poly) ipoly lin 2 1meg 2meg
setplot previous
let ratio = onoise_spectrum[0]^2 / (4 * $boltzmann * $kelvin * $poly_ohm)
echo "poly_ohm = $poly_ohm"
echo "poly_noise_ratio = $&ratio"
noise v(sw_trk) itrk lin 2 1meg 2meg
setplot previous
let ratio = onoise_spectrum[0]^2 / (4 * $boltzmann * $kelvin * $trk_ohm)
echo "switch_trk_ohm = $trk_ohm"
echo "switch_trk_noise_ratio = $&ratio"
noise v(sw_az) iaz lin 2 1meg 2meg
setplot previous
let ratio = onoise_spectrum[0]^2 / (4 * $boltzmann * $kelvin * $az_ohm)
echo "switch_az_ohm = $az_ohm"
echo "switch_az_noise_ratio = $&ratio"
noise v(sw_sel) isel lin 2 1meg 2meg
setplot previous
let ratio = onoise_spectrum[0]^2 / (4 * $boltzmann * $kelvin * $sel_ohm)
echo "switch_sel_ohm = $sel_ohm"
echo "switch_sel_noise_ratio = $&ratio"

* Take the noise across channel 0's capacitor, which az freezes on it, and plain kT/C
noise v(xarray.xch0.top, xarray.xch0.bottom) vin0 dec 20 1meg 100g
let sampled = onoise_total * 1e6
set sampled_uv = "$&sampled"
let ktc = sqrt($boltzmann * $kelvin / $capacitance) * 1e6
echo "sampled_noise_uv = $sampled_uv"
echo "ktc_noise_uv = $&ktc"

* Walk from the sample phase into the compare phase in a transient
alter vaz dc = 0
alter vref_switch dc = 0
alter vboost dc = 0
alter vtrk dc = 1.8
tran 0.05n 60n
let last = length(time) - 1
let top = v(xarray.xch0.top)[last]
set top0 = "$&top"
let top = v(xarray.xch1.top)[last]
set top1 = "$&top"
let top = v(xarray.xch2.top)[last]
set top2 = "$&top"
let top = v(xarray.xch3.top)[last]
set top3 = "$&top"
let top = v(xarray.xch4.top)[last]
set top4 = "$&top"
let top = v(xarray.xch5.top)[last]
set top5 = "$&top"
let top = v(xarray.xch6.top)[last]
set top6 = "$&top"
let top = v(xarray.xch7.top)[last]
set top7 = "$&top"
let top = v(xarray.xout.top)[last]
set topo = "$&top"
let drains = (v(x0)[last] - v(x1)[last]) * 1000
let sampled_top = -1
meas tran sampled_top find v(xarray.xch0.top) at=39.9n
echo "top_at_sampling = $&sampled_top"
echo "top_in_compare = $top0"
echo "tie_drain_difference_mv = $&drains"

* Hold each top plate at its transient value through 1 Mohm
alter vhold0 dc = $top0
alter vhold1 dc = $top1
alter vhold2 dc = $top2
alter vhold3 dc = $top3
alter vhold4 dc = $top4
alter vhold5 dc = $top5
alter vhold6 dc = $top6
alter vhold7 dc = $top7
alter vholdo dc = $topo
alter rhold0 r = 1e6
alter rhold1 r = 1e6
alter rhold2 r = 1e6
alter rhold3 r = 1e6
alter rhold4 r = 1e6
alter rhold5 r = 1e6
alter rhold6 r = 1e6
alter rhold7 r = 1e6
alter rholdo r = 1e6
op
let held = (v(xarray.xch0.top) - $top0) * 1000
let drains = (v(x0) - v(x1)) * 1000
echo "held_gate_error_mv = $&held"
echo "held_drain_difference_mv = $&drains"

* Take the gain from the input to the gate and to the drain difference at 10 MHz
ac lin 1 10meg 10meg
let attenuation = abs(v(xarray.xch0.top))
let gain = abs(v(x0) - v(x1))
echo "attenuation = $&attenuation"
echo "drain_gain = $&gain"

* Take the compare-phase noise at the drain difference that the followers act on
noise v(x0, x1) vin0 dec 20 1meg 100meg
let compare = inoise_total * 1e6
echo "compare_noise_uv = $&compare"

* Add the sampled noise, input-referred as it is frozen across the capacitor
let total = sqrt(compare^2 + $sampled_uv^2)
echo "input_noise_uv = $&total"
setplot previous
let density = inoise_spectrum[20] * 1e9
let at = frequency[20]
echo "compare_density_nv = $&density"
echo "compare_density_hz = $&at"
.endc

.end
