* saawta switch drivers
.subckt wta_drivers vdd vss az ref trk boost lrst frz win0 win1 win2 win3 win4 win5 win6 win7
+ az_n az_p ref_n ref_p trk_n trk_p bst rst hold any

* input buffers
* drives the pass gate and a predriver
xazn az_b az vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
* 2.2:1 for equal edges
xazp az_b az vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18 nf=1

* trk or any, so the bottom plates let go of the inputs only after the selector has opened
* and the kick of the trk switches cannot reach the held copy
* as the ref gate below, series pull-up doubled
xtkp1 tn1 any vdd vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78 nf=1
xtkp2 trk_b trk tn1 vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78 nf=1
xtkn1 trk_b trk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xtkn2 trk_b any vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1

* ref or az_n, so the bottom plate opens after the top plate
* as strong as the input inverters, series pull-up doubled
xrp1 rn1 ref vdd vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78 nf=1
xrp2 ref_b az_n rn1 vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78 nf=1
xrn1 ref_b ref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xrn2 ref_b az_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1

* az gate drive, complementary
* pass gate matches the delay of the inverter beside it
xatn az_a vdd az_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xatp az_a vss az_b vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1
* predriver, fanout 4
xain az_c az_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xaip az_c az_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1
* weak cross-coupled pair aligns the two predriver edges, L=0.42 so it never holds a node
xak1n az_c az_a vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.42 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1
xak1p az_c az_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.42 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1
xak2n az_a az_c vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.42 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1
xak2p az_a az_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.42 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1
* 150 fF in about 0.3 ns, 2.2:1 for equal edges
xann az_n az_a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xanp az_n az_a vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18 nf=1
* same as the n line
xapn az_p az_c vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xapp az_p az_c vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18 nf=1

* ref gate drive, complementary
* pass gate matches the delay of the inverter beside it
xrtn ref_a vdd ref_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xrtp ref_a vss ref_b vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1
* predriver, fanout 4
xrin ref_c ref_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xrip ref_c ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1
* weak cross-coupled pair aligns the two predriver edges, L=0.42 so it never holds a node
xrk1n ref_c ref_a vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.42 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1
xrk1p ref_c ref_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.42 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1
xrk2n ref_a ref_c vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.42 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1
xrk2p ref_a ref_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.42 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1
* 150 fF in about 0.3 ns, 2.2:1 for equal edges
xrnn ref_n ref_a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xrnp ref_n ref_a vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18 nf=1
* same as the n line
xrpn ref_p ref_c vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xrpp ref_p ref_c vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18 nf=1

* trk gate drive, complementary
* pass gate matches the delay of the inverter beside it
xttn trk_a vdd trk_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xttp trk_a vss trk_b vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1
* predriver, fanout 4
xtin trk_c trk_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xtip trk_c trk_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1
* weak cross-coupled pair aligns the two predriver edges, L=0.42 so it never holds a node
xtk1n trk_c trk_a vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.42 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1
xtk1p trk_c trk_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.42 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1
xtk2n trk_a trk_c vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.42 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1
xtk2p trk_a trk_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.42 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1
* 150 fF in about 0.3 ns, 2.2:1 for equal edges
xtnn trk_n trk_a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xtnp trk_n trk_a vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18 nf=1
* same as the n line
xtpn trk_p trk_c vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xtpp trk_p trk_c vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18 nf=1

* boost gate drive
* predriver, fanout 4
xbs1n bst_b boost vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* 2.2:1 for equal edges
xbs1p bst_b boost vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1
* 150 fF in about 0.3 ns
xbs2n bst bst_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
* 2.2:1 for equal edges
xbs2p bst bst_b vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18 nf=1

* latch reset
* light load on the 1 kohm input
xrs1n rst_b lrst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* 2:1 for equal edges
xrs1p rst_b lrst vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
* 40 fF in about 0.2 ns
xrs2n rst rst_b vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
* 2.2:1 for equal edges
xrs2p rst rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98 nf=1

* NOR of win0 to win3
* parallel pull-down gives the fast edge
xln0 wl win0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xln1 wl win1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xln2 wl win2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xln3 wl win3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* series pull-up only acts at reset
xlp0 wl1 win0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xlp1 wl2 win1 wl1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xlp2 wl3 win2 wl2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xlp3 wl win3 wl3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* NOR of win4 to win7
* parallel pull-down gives the fast edge
xhn4 wh win4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xhn5 wh win5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xhn6 wh win6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xhn7 wh win7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* series pull-up only acts at reset
xhp4 wh1 win4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xhp5 wh2 win5 wh1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xhp6 wh3 win6 wh2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xhp7 wh win7 wh3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* any, NAND of the two halves
* parallel pull-up gives the fast edge into 30 fF
xyp1 any wl vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 nf=1
xyp2 any wh vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 nf=1
* series pull-down only acts at reset
xyn1 any wl yn vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1
xyn2 yn wh vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1

* hold, NAND of frz_b and the two halves
* light load on the 1 kohm input
xfzn frz_b frz vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* 2:1 for equal edges
xfzp frz_b frz vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
* parallel pull-up gives the fast edge into 40 fF
xhp1 hold wl vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98 nf=1
xhp2 hold wh vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98 nf=1
xhp3 hold frz_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98 nf=1
* three in series, only the release edge
xhn1 hold wl hn1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xhn2 hn1 wh hn2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xhn3 hn2 frz_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
.ends wta_drivers
