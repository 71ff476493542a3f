* bias_mirror

.subckt bias_mirror ibias itail_i itail_q ibleed_i ibleed_q ibuf0 ibuf45 ibuf90 ibuf135
+ vg_gm vg_lo vg_hi vdd vss

* input diode, 50 uA near 0.6 V; every nmos unit is w=8 l=0.5
xmin ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcin ibias vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* nmos sinks: pmos masters, the two bleed diodes, the lower level's follower
xmn1 pmaster ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn6 plower ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2 ibleed_i ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn3 ibleed_q ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn4 shift ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn5 shift ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pmos master, every pmos unit is w=6 l=0.5
xmp0 pmaster pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcp0 pmaster vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xmp1 itail_i pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2 itail_q pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp3 vg_gm pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* gm gate level: gm device replica at its current density, over 0.32 V of tail drop
xmgr vg_gm vg_gm tail_rep vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.15 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
xrt tail_rep vss vss sky130_fd_pr__res_high_po w=0.69 l=12.5
xcgm vg_gm vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* lower gate level
* the follower takes vg_gm down by the gm device's gate-source voltage at a tenth of its
* density, which leaves the replica tail level plus about the gm device's overdrive; the
* 1.1 kohm step adds the margin, and the switch replica at half current stands on top
xmgf vdd vg_gm shift vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrm drain_rep shift vss sky130_fd_pr__res_high_po w=0.69 l=1.3
xmsr vg_lo vg_lo drain_rep vss sky130_fd_pr__nfet_01v8_lvt w=6.67 l=0.15 nf=1 ad=1.934 as=1.934 pd=13.92 ps=13.92
* a wide pmos pair of its own, so the source into vg_lo keeps its margin at 1.71 V
xmp5 plower plower vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmp4 vg_lo plower vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xclo vg_lo vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* upper gate level: 5/7 of the way from vg_lo to vdd, so the split follows the supply
xrtop0 vdd top1 vss sky130_fd_pr__res_high_po w=0.69 l=30
xrtop1 top1 vg_hi vss sky130_fd_pr__res_high_po w=0.69 l=30
xrup0 vg_hi up1 vss sky130_fd_pr__res_high_po w=0.69 l=30
xrup1 up1 up2 vss sky130_fd_pr__res_high_po w=0.69 l=30
xrup2 up2 up3 vss sky130_fd_pr__res_high_po w=0.69 l=30
xrup3 up3 up4 vss sky130_fd_pr__res_high_po w=0.69 l=30
xrup4 up4 vg_lo vss sky130_fd_pr__res_high_po w=0.69 l=30
xchi vg_hi vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* buffer reference
* 3/21 of vdd from matched units; the diode lifts it by one gate-source voltage and the
* follower, at the same current density, puts it back across units of the buffer's
* output load, so the buffer tails follow vdd over that load's resistance
xra0 vdd upper1 vss sky130_fd_pr__res_high_po w=1 l=5
xra1 upper1 upper2 vss sky130_fd_pr__res_high_po w=1 l=5
xra2 upper2 upper3 vss sky130_fd_pr__res_high_po w=1 l=5
xra3 upper3 upper4 vss sky130_fd_pr__res_high_po w=1 l=5
xra4 upper4 upper5 vss sky130_fd_pr__res_high_po w=1 l=5
xra5 upper5 upper6 vss sky130_fd_pr__res_high_po w=1 l=5
xra6 upper6 upper7 vss sky130_fd_pr__res_high_po w=1 l=5
xra7 upper7 upper8 vss sky130_fd_pr__res_high_po w=1 l=5
xra8 upper8 upper9 vss sky130_fd_pr__res_high_po w=1 l=5
xra9 upper9 upper10 vss sky130_fd_pr__res_high_po w=1 l=5
xra10 upper10 upper11 vss sky130_fd_pr__res_high_po w=1 l=5
xra11 upper11 upper12 vss sky130_fd_pr__res_high_po w=1 l=5
xra12 upper12 upper13 vss sky130_fd_pr__res_high_po w=1 l=5
xra13 upper13 upper14 vss sky130_fd_pr__res_high_po w=1 l=5
xra14 upper14 upper15 vss sky130_fd_pr__res_high_po w=1 l=5
xra15 upper15 upper16 vss sky130_fd_pr__res_high_po w=1 l=5
xra16 upper16 upper17 vss sky130_fd_pr__res_high_po w=1 l=5
xra17 upper17 divider vss sky130_fd_pr__res_high_po w=1 l=5
xrb0 divider lower1 vss sky130_fd_pr__res_high_po w=1 l=5
xrb1 lower1 lower2 vss sky130_fd_pr__res_high_po w=1 l=5
xrb2 lower2 vss vss sky130_fd_pr__res_high_po w=1 l=5
* about 8 uA, a resistor rather than a mirror so the diode's density follows 1/R too
xrs0 vdd feed1 vss sky130_fd_pr__res_high_po w=0.69 l=30
xrs1 feed1 feed2 vss sky130_fd_pr__res_high_po w=0.69 l=30
xrs2 feed2 feed3 vss sky130_fd_pr__res_high_po w=0.69 l=30
xrs3 feed3 feed4 vss sky130_fd_pr__res_high_po w=0.69 l=30
xrs4 feed4 feed5 vss sky130_fd_pr__res_high_po w=0.69 l=30
xrs5 feed5 feed6 vss sky130_fd_pr__res_high_po w=0.69 l=30
xrs6 feed6 shifter vss sky130_fd_pr__res_high_po w=0.69 l=30
xmls shifter shifter divider vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.5 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmvf vr_master shifter vr_source vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xrc0 vr_source vr1 vss sky130_fd_pr__res_high_po w=5.73 l=7
xrc1 vr1 vr2 vss sky130_fd_pr__res_high_po w=5.73 l=7
xrc2 vr2 vr3 vss sky130_fd_pr__res_high_po w=5.73 l=7
xrc3 vr3 vr4 vss sky130_fd_pr__res_high_po w=5.73 l=7
xrc4 vr4 vr5 vss sky130_fd_pr__res_high_po w=5.73 l=7
xrc5 vr5 vr6 vss sky130_fd_pr__res_high_po w=5.73 l=7
xrc6 vr6 vr7 vss sky130_fd_pr__res_high_po w=5.73 l=7
xrc7 vr7 vr8 vss sky130_fd_pr__res_high_po w=5.73 l=7
xrc8 vr8 vr9 vss sky130_fd_pr__res_high_po w=5.73 l=7
xrc9 vr9 vr10 vss sky130_fd_pr__res_high_po w=5.73 l=7
xrc10 vr10 vr11 vss sky130_fd_pr__res_high_po w=5.73 l=7
xrc11 vr11 vr12 vss sky130_fd_pr__res_high_po w=5.73 l=7
xrc12 vr12 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcvr vr_master vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* buffer mirror, wide so the follower keeps its drain above 0.5 V at ss, -40 C, 1.71 V
xmv0 vr_master vr_master vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xmv1 ibuf0 vr_master vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xmv2 ibuf45 vr_master vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xmv3 ibuf90 vr_master vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xmv4 ibuf135 vr_master vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
.ends bias_mirror
