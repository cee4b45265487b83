* Current-mode maximum extractor

.subckt wta_extractor vdd vss x0 x1 x2 x3 x4 x5 x6 x7 xo g0 g1 g2 g3 g4 g5 g6 g7 vbp
+ fd0 fd1 fd2 fd3 fd4 fd5 fd6 fd7

* loads on vc, one a path
xload0 x0 vc s0 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
xload1 x1 vc s1 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
xload2 x2 vc s2 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
xload3 x3 vc s3 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
xload4 x4 vc s4 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
xload5 x5 vc s5 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
xload6 x6 vc s6 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
xload7 x7 vc s7 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
xloado xo vc so vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
* Same size as the reference path's load. L 0.75 splits the headroom best between the tails
* while sampling at ss_cold and the f source in the compare phase at the hot corners: a longer
* or narrower load moves margin from the first to the second at a loss, and a long one's gate
* area on vc leaves the winning load in triode 10 ns into the compare phase.

* load degeneration, 3.7 kohm at tt (l 2.75 um of high-sheet poly)
xdeg0 vdd s0 vss sky130_fd_pr__res_high_po_0p35 l=2.75
xdeg1 vdd s1 vss sky130_fd_pr__res_high_po_0p35 l=2.75
xdeg2 vdd s2 vss sky130_fd_pr__res_high_po_0p35 l=2.75
xdeg3 vdd s3 vss sky130_fd_pr__res_high_po_0p35 l=2.75
xdeg4 vdd s4 vss sky130_fd_pr__res_high_po_0p35 l=2.75
xdeg5 vdd s5 vss sky130_fd_pr__res_high_po_0p35 l=2.75
xdeg6 vdd s6 vss sky130_fd_pr__res_high_po_0p35 l=2.75
xdeg7 vdd s7 vss sky130_fd_pr__res_high_po_0p35 l=2.75
xdego vdd so vss sky130_fd_pr__res_high_po_0p35 l=2.75
* More would lower the loop's crossing, but a clear winner drops ib across it, ib/2 more than
* while sampling, and each kohm costs the tails about 20 mV while sampling at ss_cold. 3.7 in
* place of 4.2 kohm gives the clear winner's input device about 15 mV at the slow corners for
* about 3 deg of the loop's margin at ff_hot.

* degeneration bypass, about 0.21 pF each, top plate on the source
xbypass0 s0 vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbypass1 s1 vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbypass2 s2 vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbypass3 s3 vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbypass4 s4 vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbypass5 s5 vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbypass6 s6 vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbypass7 s7 vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbypasso so vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Adds a lead to the extractor loop. The degeneration gives way between a zero near 200 MHz and
* a pole near 350 MHz (tt), which adds about 10 deg at the crossing and leaves the DC point and
* the offsets alone. Larger plates raise the crossing faster than they add lead.

* followers from the follower gates to f, lowest drain wins; each latch gets half
xfol0 fd0 g0 f vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=3.48 as=6.96 pd=24.58 ps=49.16 nf=2
xfol1 fd1 g1 f vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=3.48 as=6.96 pd=24.58 ps=49.16 nf=2
xfol2 fd2 g2 f vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=3.48 as=6.96 pd=24.58 ps=49.16 nf=2
xfol3 fd3 g3 f vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=3.48 as=6.96 pd=24.58 ps=49.16 nf=2
xfol4 fd4 g4 f vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=3.48 as=6.96 pd=24.58 ps=49.16 nf=2
xfol5 fd5 g5 f vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=3.48 as=6.96 pd=24.58 ps=49.16 nf=2
xfol6 fd6 g6 f vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=3.48 as=6.96 pd=24.58 ps=49.16 nf=2
xfol7 fd7 g7 f vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=3.48 as=6.96 pd=24.58 ps=49.16 nf=2
* Shortest L for the lowest V_SG. A clear winner's follower halves carry about eight times
* their sampling current, and at W 12 their V_SG rose by 0.17 V (ss_cold) to 0.22 V (ss_hot),
* which put the winner's input device into triode. W 24 takes 20 to 60 mV off that rise and
* lifts the sampled drain by about 20 mV at ss_cold. Its gates on the drains cost 0.8 ns of
* decision time at ff_hot, and the race latch keeps the crowd right there (W 24 had failed
* against the fixed latch reference).
* Two fingers share each drain, which halves the drain junctions on the latch inputs and on
* sum. Sum sets the loop's second pole (10 fF there cost 2 deg at tt and ff_hot).

* second half of each follower, into the tracking sink
xdump0 sum g0 f vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=3.48 as=6.96 pd=24.58 ps=49.16 nf=2
xdump1 sum g1 f vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=3.48 as=6.96 pd=24.58 ps=49.16 nf=2
xdump2 sum g2 f vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=3.48 as=6.96 pd=24.58 ps=49.16 nf=2
xdump3 sum g3 f vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=3.48 as=6.96 pd=24.58 ps=49.16 nf=2
xdump4 sum g4 f vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=3.48 as=6.96 pd=24.58 ps=49.16 nf=2
xdump5 sum g5 f vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=3.48 as=6.96 pd=24.58 ps=49.16 nf=2
xdump6 sum g6 f vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=3.48 as=6.96 pd=24.58 ps=49.16 nf=2
xdump7 sum g7 f vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=3.48 as=6.96 pd=24.58 ps=49.16 nf=2
* matched to the latch half

* source into f
xfsrc f vbp vdd vdd sky130_fd_pr__pfet_01v8 w=116 l=0.5 ad=33.64 as=33.64 pd=232.58 ps=232.58 nf=1
* about 95 uA while sampling at tt; L 0.5 keeps its gate charge off f, where a 200 um device at
* L 1 set the second pole

* shifter from f to vc
xshift vc vc f vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 ad=46.4 as=46.4 pd=320.58 ps=320.58 nf=1
* Wide for a low V_SG in the compare phase, which keeps f under the supply at the hot corners
* (35 mV more margin for the f source than at W 80). It runs at 1.3 (ss_cold) to 1.5 (tt) times
* the followers' sampling density, so the sampled drain sits 18 mV to 56 mV above vc.

* tracking sink, 4.7 times the followers' second half as drawn
xsum sum sum vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.3 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 nf=1
xsink vc sum vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.3 ad=3.045 as=3.045 pd=21.58 ps=21.58 nf=1
* A change of the winner's follower current reaches vc through this mirror without waiting for
* f, so vc follows the winning drain with a pole near gm_shift over the load gates. Its ratio
* sets the followers' share of the f source. L 0.3 puts the pole of sum higher than L 0.4 did,
* and W 10.5 keeps the compare-phase share of W 15 at L 0.4, so the race is as fast. The ratio
* falls at the sink's lower V_DS while sampling, which costs the boost unit 4 mV at ss_cold.

* fixed source into vc
xfix vc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=63 l=0.5 ad=18.27 as=18.27 pd=126.58 ps=126.58 nf=1
* about 55 uA while sampling at tt, so the mirror can run at 2.5 times the follower current,
* which brings its gm near the shifter's. It also sets the followers' share of the f source:
* at W 45 the winner's latch half fell under the fixed reference that the latch then had, at
* ff_hot in 3 of 8 seeds, where the losing followers leak.

.ends wta_extractor
