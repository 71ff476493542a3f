* bias_mirror

.subckt bias_mirror ibias itail_i itail_q ibleed_i ibleed_q ibuf0 ibuf45 ibuf90 ibuf135
+ vg_gm vg_lo vg_hi vdd vss

* input diode, 50 uA near 0.6 V; every nmos unit is w=8 l=0.5
xmin ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcin ibias vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* nmos sinks: pmos master and the two bleed diodes
xmn1 pmaster ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2 ibleed_i ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn3 ibleed_q ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pmos master, every pmos unit is w=6 l=0.5
xmp0 pmaster pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcp0 pmaster vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xmp1 itail_i pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2 itail_q pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp3 vg_gm pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp4 vg_hi pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp5 stack_top pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* gm gate level: gm device replica at its current density, over 0.32 V of tail drop
xmgr vg_gm vg_gm tail_rep vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.15 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
xrt tail_rep vss vss sky130_fd_pr__res_high_po w=0.69 l=12.5
xcgm vg_gm vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* quad gate levels: switch replica at half current (150 uA in w=20) over a 0.62 V gm drain target
xrup vg_hi vg_lo vss sky130_fd_pr__res_high_po w=0.69 l=18
xmsr vg_lo vg_lo drain_rep vss sky130_fd_pr__nfet_01v8_lvt w=6.67 l=0.15 nf=1 ad=1.934 as=1.934 pd=13.92 ps=13.92
xrd drain_rep vss vss sky130_fd_pr__res_high_po w=0.69 l=25
xclo vg_lo vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xchi vg_hi vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* v/r replica: two diodes give 2 vgs, a matched follower drops one, leaving vgs across rvr
xms1 stack_mid stack_mid vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms2 stack_top stack_top stack_mid vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmf vr_master stack_top vr_source vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrvr vr_source vss vss sky130_fd_pr__res_high_po w=0.69 l=19.7
xcvr vr_master vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* v/r mirror to the four lo buffers
xmv0 vr_master vr_master vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmv1 ibuf0 vr_master vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmv2 ibuf45 vr_master vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmv3 ibuf90 vr_master vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmv4 ibuf135 vr_master vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends bias_mirror
