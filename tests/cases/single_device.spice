* One input device
.subckt single in out vss
xm1 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
.ends single
