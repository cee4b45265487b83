* saawta winner latch
.subckt wta_latch vdd vss fd vbp rst hold win

* follower current mirror, 1:1
* The mirror's mismatch enters the race directly. W=L=3 keeps fd where the old W=L=1.5 diode had
* it (under 0.9 V at 15 uA) and gives about 1.5 % sigma a device with the width draw.
xfd fd fd vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
* same as the diode
xfc c fd vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1

* floor against the losers' leakage
* Same type and length as the f source on vbp, so it keeps near 1/45 of it at every corner
* (1.3 to 1.7 uA). At ff_hot each loser still carries 1.5 to 2 uA, so the floor cancels most of it
* and the race counts the winner's excess.
xfloor c vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38 nf=1

* integration capacitor
* 36 to 48 fF on c over the corners with the device parasitics. The 20 mV winner at ff_hot, whose
* current rises slowest, crosses about 8 ns after the release (20.8 ns decision), and the runner-up
* of two inputs 9 mV apart crosses 3.5 ns or more after the winner (40 seeds at ss_cold and ff_hot),
* against a 1 ns lockout.
xcint c vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2

* reset of c to vdd
* local complement of rst
xrbn rst_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nf=1
xrbp rst_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 nf=1
* W 2 holds c within 40 mV of vdd against the sampling current
xcr c rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* crossing detector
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
xmp q t n vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 nf=1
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
