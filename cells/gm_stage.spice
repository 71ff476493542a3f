* gm_stage

* gate and source nodes are ports so that benches probe them by one name in the schematic and the extracted core
.subckt gm_stage in_p in_n out_p out_n itail ibleed vg_gm gate_p gate_n source_p source_n vdd vss

* input coupling, corner near 16 MHz with the bias resistors; top plates on the gates, bottom plates on the rf side
xcp gate_p in_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcn gate_n in_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 10 kohm to the replica level
xrbp gate_p vg_gm vss sky130_fd_pr__res_high_po w=0.69 l=20
xrbn gate_n vg_gm vss sky130_fd_pr__res_high_po w=0.69 l=20

* pair, 0.74 mA each at gm/id near 13.5 at tt
xm1 out_p gate_p source_p vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xm2 out_n gate_n source_n vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* degeneration, two in parallel give about 64 ohm, gm times half of it near 0.32
xrd1 source_p source_n vss sky130_fd_pr__res_high_po w=5.73 l=1
xrd2 source_p source_n vss sky130_fd_pr__res_high_po w=5.73 l=1

* split tail, 17 units of the diode each: 0.75 mA, since the tail sits at 0.3 V against the diode at 0.65 V
xmtd itail itail vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt1 source_p itail vss vss sky130_fd_pr__nfet_01v8_lvt w=136 l=0.5 nf=17 ad=20.88 as=20.88 pd=149.2 ps=149.2
xmt2 source_n itail vss vss sky130_fd_pr__nfet_01v8_lvt w=136 l=0.5 nf=17 ad=20.88 as=20.88 pd=149.2 ps=149.2
xctail itail vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* bleed, 9 units of the diode each; cm_feedback sets the diode current, near 60% of the tail
xmbd ibleed ibleed vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmb1 out_p ibleed vdd vdd sky130_fd_pr__pfet_01v8 w=54 l=0.35 nf=9 ad=8.7 as=8.7 pd=62.9 ps=62.9
xmb2 out_n ibleed vdd vdd sky130_fd_pr__pfet_01v8 w=54 l=0.35 nf=9 ad=8.7 as=8.7 pd=62.9 ps=62.9
* gate held to vdd, so the bleed ignores supply ripple and starts off at power-up
xcbleed ibleed vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends gm_stage
