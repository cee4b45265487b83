* Auto-zeroed input slice

.subckt wta_slice vdd vss in vr x vs vbn vbb az_n az_p ref_n ref_p trk_n trk_p bst

* input device, gate on the top plate
xin x top vs vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1
* wide for weak inversion, 0.6 V V_GS at 20 uA and ss_cold

* sampling capacitor, top plate first
xcs top bottom sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* 0.52 pF

* auto-zero switch, gate to drain
xazn top az_n x vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xazp top az_p x vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
* lvt because a standard gate is off near 0.85 V at ss_cold; small for low injection

* bottom plate to vr
xrefn bottom ref_n vr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xrefp bottom ref_p vr vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

* bottom plate to input
xtrkn bottom trk_n in vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xtrkp bottom trk_p in vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
* 3 to 6 kohm over 0.8 to 1.2 V, small beside the 5 kohm source

* tail base unit, ib/9
xtail vs vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
* long for output resistance, W/L 3 for a 0.1 V saturation voltage

* boost unit, 3.5 times the base, switched at its drain
* Its gate is on a line of its own, because its drain falls to ground at every compare phase
* and the gate charge that this takes would otherwise come out of the tails' bias.
xboost boost_drain vbb vss vss sky130_fd_pr__nfet_01v8 w=21 l=2 ad=6.09 as=6.09 pd=42.58 ps=42.58 nf=1
xbsw vs bst boost_drain vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

.ends wta_slice
