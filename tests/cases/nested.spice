* Definition nested in its parent
.subckt outer a vss
.subckt inner a vss
xm1 a a vss vss sky130_fd_pr__nfet_01v8 w={2*3} l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
.ends inner
x1 a vss inner
x2 a vss inner
.ends outer
