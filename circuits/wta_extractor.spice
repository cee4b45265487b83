* Current-mode maximum extractor

.subckt wta_extractor vdd vss x0 x1 x2 x3 x4 x5 x6 x7 xo vbn vbp fd0 fd1 fd2 fd3 fd4 fd5 fd6 fd7

* loads on vc, one a path
xload0 x0 vc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
xload1 x1 vc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
xload2 x2 vc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
xload3 x3 vc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
xload4 x4 vc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
xload5 x5 vc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
xload6 x6 vc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
xload7 x7 vc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
xloado xo vc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
* L 0.75 keeps V_SG high enough at ff_hot, W 12 for the tails at ss_cold, 9 um2 of gate each on vc

* followers from the drains to f, lowest drain wins
xfol0 fd0 x0 f vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xfol1 fd1 x1 f vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xfol2 fd2 x2 f vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xfol3 fd3 x3 f vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xfol4 fd4 x4 f vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xfol5 fd5 x5 f vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xfol6 fd6 x6 f vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xfol7 fd7 x7 f vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
* shortest L for the lowest V_SG, 0.44 uA/um while sampling like the shifter

* source into f, ten bias units
xfsrc f vbp vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=1 ad=58 as=58 pd=400.6 ps=400.6 nf=1
* 44 uA nominal, wide for a low saturation voltage. It runs near triode, so the followers
* share 10 to 13 uA after the shifter's 27 uA, not the nominal 17.8 uA

* shifter from f to vc and its sink, six bias units
xshift vc vc f vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 ad=18.56 as=18.56 pd=128.6 ps=128.6 nf=1
xsink vc vbn vss vss sky130_fd_pr__nfet_01v8 w=36 l=2 ad=10.44 as=10.44 pd=72.58 ps=72.58 nf=1
* wide, so f stays 0.1 V under the supply at ff_hot; its current sets the vc pole

.ends wta_extractor
