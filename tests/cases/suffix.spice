* Sizes in metres with SI suffixes
.subckt suffix a vss
xm1 a a vss vss sky130_fd_pr__nfet_01v8 w=2u l=500n ad=0.58p as=0.58p pd=4.58u ps=4.58u nf=1
.ends suffix
