* saawta winner latch
.subckt wta_latch vdd vss fd ir rst hold win

* follower current mirror, 1:1
* W=L=1.5 keeps fd under 0.9 V at 18 uA with a 0.5 ns pole
xfd fd fd vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
* same as the diode
xfc c fd vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1

* reference mirror, 1:1
* W=3 L=2.5 keeps ir above 0.35 V at ss_cold with 11 uA, and c light
xir ir ir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
* same as the diode
xrc c ir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1

* compare detector
* near minimum size, least load on c, wide enough for a 4.5 sigma width draw
xdn s c vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nf=1
* 2:1 puts the threshold near mid-rail
xdp s c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1

* set enable, NOR of hold and rst
* minimum NOR, off the critical path
xep1 e1 hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
xep2 en rst e1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
xen1 en hold vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nf=1
xen2 en rst vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nf=1

* set injection into t
* 0.84 overrides the weak pull-up of t
xni t s x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
* same as the injection device
xne x en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1

* regeneration pair
* W=4.2, so a tenth is still a legal width
xmp q t n vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 nf=1
* W=4.2, so a tenth is still a legal width
xmn t q vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 nf=1

* reset
* as wide as the pair, little drop in series
xpr n rst vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 nf=1
* clears q once the series switch is open
xnr q rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1

* weak halves of the latch
* L=1.3, weaker than the injection
xpt t q vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=1.3 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nf=1
* L=1.3, weaker than the pair
xnk q t vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=1.3 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nf=1

* output buffer
* light load on q
xi1n qb q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
* 2:1 for equal edges
xi1p qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 nf=1
* 40 fF in about 0.2 ns
xi2n win qb vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
* 40 fF in about 0.2 ns
xi2p win qb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
.ends wta_latch
