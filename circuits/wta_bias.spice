* Bias and sampling reference

.subckt wta_bias vdd vss iref xr vbp ibn vr vbb

* reference diode, its drain is the tail bias vbn
xdiode iref iref vss vss sky130_fd_pr__nfet_01v8 w=13.5 l=2 ad=3.92 as=3.92 pd=27.58 ps=27.58 nf=1
* 10 uA, the density of a 4.44 uA tail unit of W 6
xvbn_decap iref vss sky130_fd_pr__cap_mim_m3_1 w=56 l=56
* 6.3 pF. When the compare phase starts, vs steps by up to 0.4 V and the tails' drain coupling
* (about 45 fF) pulls vbn with it, and the diode's 100 uS restores it. At 0.8 pF vbn was still
* recovering by 4.5 mV at ff_hot between the latch release and freeze. A larger plate both
* shrinks the step and slows the recovery, so the move inside that window falls as its square.

* PMOS bias line
xpsink vbp iref vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
xpdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
* one 4.44 uA unit of W 20 L 1

* boost gate line, its own diode fed from the PMOS line
xbsrc vbb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=180 l=1 ad=52.2 as=52.2 pd=360.58 ps=360.58 nf=1
* 40 uA, at the density of the reference diode, so vbb sits at vbn
xbdiode vbb vbb vss vss sky130_fd_pr__nfet_01v8 w=54 l=2 ad=15.66 as=15.66 pd=108.58 ps=108.58 nf=1
* The boost gates (3.1 pF) take a kick of about 45 mV at each phase change, and only the end
* of the sample phase counts, because the boost units are off in the compare phase. The
* diode's gm settles the line within the 37.5 ns sample phase, so the gates are its only
* decoupling: more capacitance would slow it more than it cuts the kick.

* follower bias, 10 uA out of ibn
xibn ibn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 ad=13.05 as=13.05 pd=90.58 ps=90.58 nf=1

* reference path load, matched to the extractor loads
xrload xr xr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1

* divider, vr_set = 0.8 xr + 0.2 vdd
xr_top vr_set xr vss sky130_fd_pr__res_high_po_0p35 l=90
xr_up vdd vr_set vss sky130_fd_pr__res_high_po_0p35 l=360
* 90 and 360 kohm at tt, 1.4 uA into xr. A clear winner at 1.2 V carries the whole tail, and
* its drain falls about 0.35 V below the sampled one, so its input device needs vr near 0.94 V
* at ss_cold and 1.1 V at ss_hot, while the tails at 0.8 V need it under about 0.98 V at
* ss_cold. Only a slope near 0.8 on xr spans both slow corners, whose supply is the same. The
* same slope puts vr near 1.27 V at tt and 1.6 V at ff_hot, inside their windows, at the cost
* of about 0.7 ns of decision time at ff_hot against vr at 1.34 V.

* vr buffer, unity gain
xbuf_tail buf_tail iref vss vss sky130_fd_pr__nfet_01v8 w=27 l=2 ad=7.83 as=7.83 pd=54.58 ps=54.58 nf=1
* 20 uA. vr need not settle within a sample phase, because its error at the sampling
* instant is common to every slice
xbuf_inp buf_mirror vr_set buf_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
xbuf_inn vr vr buf_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
xbuf_mirror buf_mirror buf_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xbuf_load vr buf_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
* lvt pair, for vr down to 0.95 V at ss_cold. The mirror is lvt too: a standard one sat at a
* V_SG of 1.03 V at ss_hot, which left the input device in triode and held vr near 1.06 V.
xvr_decap vr vss sky130_fd_pr__cap_mim_m3_1 w=54 l=54
* 5.9 pF against the 4.7 pF of the nine bottom plates that switch

.ends wta_bias
