* Current-mode maximum extractor

.subckt wta_extractor vdd vss x0 x1 x2 x3 x4 x5 x6 x7 xo vbn vbp fd0 fd1 fd2 fd3 fd4 fd5 fd6 fd7

* loads on vc, one a path
xload0 x0 vc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xload1 x1 vc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xload2 x2 vc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xload3 x3 vc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xload4 x4 vc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xload5 x5 vc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xload6 x6 vc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xload7 x7 vc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xloado xo vc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
* L 1 keeps V_SG 0.3 V above the followers at ff_hot, W 16 for the tails at ss_cold

* followers from the drains to f, lowest drain wins
xfol0 fd0 x0 f vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xfol1 fd1 x1 f vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xfol2 fd2 x2 f vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xfol3 fd3 x3 f vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xfol4 fd4 x4 f vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xfol5 fd5 x5 f vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xfol6 fd6 x6 f vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xfol7 fd7 x7 f vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* shortest L for the lowest V_SG, 0.2 uA/um while sampling like the shifter

* source into f, five bias units
xfsrc f vbp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 nf=1
* 22 uA, wide for a low saturation voltage; the followers share 8.9 uA after the shifter's 13.3 uA

* shifter from f to vc and its sink, three bias units
xshift vc vc f vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
xsink vc vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58 nf=1
* wide, so f stays 0.15 V under the supply at ff_hot

.ends wta_extractor
