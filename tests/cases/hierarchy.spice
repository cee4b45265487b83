* Two levels with repeated instances
.subckt unit a b vss
xm1 a b vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
.ends unit

.subckt pair a b c vss
x1 a b vss unit
x2 c b vss unit
.ends pair

.subckt top a b c d vss
xleft a b c vss pair
xright d b c vss pair
.ends top
