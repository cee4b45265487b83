* saawta output follower
.subckt wta_follower vdd vss ibn in0 in1 in2 in3 in4 in5 in6 in7 win0 win1 win2 win3 win4 win5 win6 win7 any park vbo out fb

* bias mirror
* 10 uA diode, L=1 for output resistance
xmb ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
* low-pass from the diode to the mirror gates
* the bias line moves by 30 to 50 mV when the sample phase starts, and out followed it by
* 10 to 20 mV in the hold; 200 kohm and 1.8 pF pass it at 0.44 MHz
xrf ibn ibf vss sky130_fd_pr__res_high_po_0p35 l=217
xcf ibf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* 30 uA tail, more pair gm against the mirror's mismatch
xmt tail ibf vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
* 70 uA sink, sets the falling slew on 1.15 pF
xms out ibf vss vss sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1

* input pair
* lvt for headroom at 0.8 V, 48 um2 and weak inversion for low offset
xm1 mir fb tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nf=1
* matched to xm1
xm2 st1 sel tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nf=1

* mirror load
* lvt, low V_SG keeps the pair saturated at 1.2 V
* L=0.8 in strong inversion for low gm, longer loads st1 through xm5
xm3 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.8 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
* matched to xm3
xm4 st1 mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.8 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1

* second stage
* 70/15 times xm4 at the same L, no systematic offset
xm5 out st1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=0.8 ad=16.24 as=16.24 pd=112.58 ps=112.58 nf=1

* compensation
* 4.2 kohm, over 1/gm of xm5 to put the zero in the left half plane
xrz st1 cz vss sky130_fd_pr__res_high_po_0p35 l=3.25
* 1.06 pF, 60 deg at ff_hot with the pair's gm and the st1 pole
xcc cz out sky130_fd_pr__cap_mim_m3_1 w=23 l=23

* local complements
* small, each drives one gate
xib0 winb0 win0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nf=1
* twice the nfet for equal edges
xip0 winb0 win0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xib1 winb1 win1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nf=1
xip1 winb1 win1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xib2 winb2 win2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nf=1
xip2 winb2 win2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xib3 winb3 win3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nf=1
xip3 winb3 win3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xib4 winb4 win4 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nf=1
xip4 winb4 win4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xib5 winb5 win5 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nf=1
xip5 winb5 win5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xib6 winb6 win6 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nf=1
xip6 winb6 win6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xib7 winb7 win7 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nf=1
xip7 winb7 win7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* selector
* hold capacitor on sel
xchold sel vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* 0.4 pF against the pfets' channel charge when a gate opens and the off gates' leakage at ff_hot,
* which moved the held copy by 0.2 V with sel alone

* lvt for overdrive near 1 V, a few kohm with the pfet
xsn0 in0 win0 sel vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* minimum L of the lvt pfet, twice the nfet width
xsp0 in0 winb0 sel vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xsn1 in1 win1 sel vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xsp1 in1 winb1 sel vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xsn2 in2 win2 sel vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xsp2 in2 winb2 sel vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xsn3 in3 win3 sel vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xsp3 in3 winb3 sel vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xsn4 in4 win4 sel vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xsp4 in4 winb4 sel vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xsn5 in5 win5 sel vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xsp5 in5 winb5 sel vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xsn6 in6 win6 sel vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xsp6 in6 winb6 sel vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xsn7 in7 win7 sel vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xsp7 in7 winb7 sel vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* selector dummies, half of each switch with its drain and source on sel
* takes back the nfet's channel charge as the switch opens
xdn0 sel winb0 sel vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* takes back the pfet's channel charge
xdp0 sel win0 sel vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xdn1 sel winb1 sel vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xdp1 sel win1 sel vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xdn2 sel winb2 sel vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xdp2 sel win2 sel vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xdn3 sel winb3 sel vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xdp3 sel win3 sel vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xdn4 sel winb4 sel vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xdp4 sel win4 sel vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xdn5 sel winb5 sel vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xdp5 sel win5 sel vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xdn6 sel winb6 sel vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xdp6 sel win6 sel vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xdn7 sel winb7 sel vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xdp7 sel win7 sel vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* park level for sel while the control is in reset
* No latch is set in reset, so sel would float to its leakage level, far under the input range at
* the hot corners, and the first copy could not settle in time. 0.55 vdd is 0.89 to 1.09 V.
* 450 and 550 kohm at tt, 1.8 uA, ratioed so the level holds at every corner
xpk_top vdd park_level vss sky130_fd_pr__res_high_po_0p35 l=450
xpk_bottom park_level vss vss sky130_fd_pr__res_high_po_0p35 l=550

* local complement of park
xpkbn parkb park vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nf=1
xpkbp parkb park vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* park switch
* lvt pair as in the selector, small, since it has a whole reset to settle sel
xpsn park_level park sel vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xpsp park_level parkb sel vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* output-path bottom plate
* holds the plate below the input range in every compare phase, so the output path never
* conducts then and closing the selector moves only sel
xpd vbo vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

.ends wta_follower
