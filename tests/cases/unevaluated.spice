* Width set by a parameter
.subckt sized a vss wn=2
xm1 a a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
.ends sized
