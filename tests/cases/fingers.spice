* Finger count and continuation lines
.subckt fingers d g s b
* four fingers of 2 um
xm1 d g s b sky130_fd_pr__pfet_01v8
+ w=8 l=1 $ total width
+ ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=4
xm2 d g s b sky130_fd_pr__nfet_01v8 w = 2 l = 1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; spaced
xc1 d s sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends fingers
