* lo_buffer

.subckt lo_buffer_inverter in out vdd vss
* minimum devices, static load
xpull_up out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpull_down out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends lo_buffer_inverter

.subckt lo_buffer in_p in_n out_p out_n vgate ibias t3 t2 t1 t0 vdd vss

* mirror reference, 5 uA/um at l=1 in every tail, all in 10 um fingers
xmirror ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* gate bias from a replica stack
* about 35 uA into the stack charges the coupling caps within 20 ns of power-up
xcm_sink cm_mirror ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wide pmos, so the source keeps 0.2 V at ss, -40 C and 1.71 V
* 4 um fingers, the mirror in the middle of its row
xcm_load cm_mirror cm_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcm_source cm_bias cm_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* same current density as the first pair, a third of the tail density below it
xcm_pair cm_bias cm_bias cm_tail vss sky130_fd_pr__nfet_01v8_lvt w=2.24 l=0.25 nf=1 ad=0.6496 as=0.6496 pd=5.06 ps=5.06
xcm_tail cm_tail cm_tail vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06

* input coupling
* 300 fF with the bottom plate on the pin, 20 kohm to the bias (corner near 25 MHz)
xcin_p gate1_p in_p sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcin_n gate1_n in_n sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xrin_p cm_bias gate1_p vss sky130_fd_pr__res_high_po w=0.35 l=20.5
xrin_n cm_bias gate1_n vss sky130_fd_pr__res_high_po w=0.35 l=20.5

* first stage
* the pair area is capped by the 30 fF input load, so its offset is large.
* the stage is degenerated to stay linear at 200 mV, and the interstage coupling
* then removes most of that offset, so the trim sits on the second stage.
xpair1_p stage1_n gate1_p source1_p vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.25 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74
xpair1_n stage1_p gate1_n source1_n vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.25 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74
* split tails, 250 uA each
xtail1_p source1_p ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=1 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74
xtail1_n source1_n ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=1 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74
* 510 ohm, also bootstraps part of the gate-source capacitance
xdegen1 source1_p source1_n vss sky130_fd_pr__res_high_po w=1.41 l=1
* 3.5 fF cross-coupled, about one gate-drain overlap
xneut1_p stage1_p gate1_p sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17
xneut1_n stage1_n gate1_n sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17
* 2.4 kohm, gain near 2.5 with the pole near 1.2 GHz
xload1_p vdd stage1_p vss sky130_fd_pr__res_high_po w=2.85 l=19.8
xload1_n vdd stage1_n vss sky130_fd_pr__res_high_po w=2.85 l=19.8

* interstage coupling, 500 fF and 20 kohm
xc12_p gate2_p stage1_p sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xc12_n gate2_n stage1_n sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xr12_p cm_bias gate2_p vss sky130_fd_pr__res_high_po w=0.35 l=20.5
xr12_n cm_bias gate2_n vss sky130_fd_pr__res_high_po w=0.35 l=20.5

* second stage
* 16 um2 a device sets most of the remaining offset, 2 x 150 uA
xpair2_p stage2_n gate2_p tail2 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xpair2_n stage2_p gate2_n tail2 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xtail2 tail2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
* 6.5 fF cross-coupled
xneut2_p stage2_p gate2_p sky130_fd_pr__cap_mim_m3_1 w=1.65 l=1.65
xneut2_n stage2_n gate2_n sky130_fd_pr__cap_mim_m3_1 w=1.65 l=1.65
* 1.8 kohm, wide for matching
xload2_p vdd stage2_p vss sky130_fd_pr__res_high_po w=2.85 l=14.5
xload2_n vdd stage2_n vss sky130_fd_pr__res_high_po w=2.85 l=14.5

* trim cells
* 1.75 uA unit, about 1 mV at the pins per code at 500 MHz
xunit0 cell0 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit1_a cell1 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit1_b cell1 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit2_a cell2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit2_b cell2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit2_c cell2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit2_d cell2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit3_a cell3 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit3_b cell3 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit3_c cell3 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit3_d cell3 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit3_e cell3 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit3_f cell3 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit3_g cell3 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit3_h cell3 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit_fixed cell_fixed ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim switches
* a high bit steers its cells into stage2_n, which lengthens the time with
* out_p above out_n. the fixed unit on stage2_p centres code 8.
xsteer0_n stage2_n bit0 cell0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteer0_p stage2_p bit0_b cell0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteer1_n stage2_n bit1 cell1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteer1_p stage2_p bit1_b cell1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteer2_n stage2_n bit2 cell2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteer2_p stage2_p bit2_b cell2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteer3_n stage2_n bit3 cell3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteer3_p stage2_p bit3_b cell3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteer_fixed stage2_p vdd cell_fixed vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trim pins, buffered on vdd
xbuffer0_a t0 bit0_b vdd vss lo_buffer_inverter
xbuffer0_b bit0_b bit0 vdd vss lo_buffer_inverter
xbuffer1_a t1 bit1_b vdd vss lo_buffer_inverter
xbuffer1_b bit1_b bit1 vdd vss lo_buffer_inverter
xbuffer2_a t2 bit2_b vdd vss lo_buffer_inverter
xbuffer2_b bit2_b bit2 vdd vss lo_buffer_inverter
xbuffer3_a t3 bit3_b vdd vss lo_buffer_inverter
xbuffer3_b bit3_b bit3 vdd vss lo_buffer_inverter

* third stage
* small pair, so the second stage's load stays light; 2 x 250 uA
xpair3_p stage3_n stage2_p tail3 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xpair3_n stage3_p stage2_n tail3 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xtail3 tail3 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
* 1.1 kohm
xload3_p vdd stage3_p vss sky130_fd_pr__res_high_po w=2.85 l=8.39
xload3_n vdd stage3_n vss sky130_fd_pr__res_high_po w=2.85 l=8.39

* output stage
* 2 x 650 uA, fully switched by the third stage
xpair4_p drive_n stage3_p tail4 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xpair4_n drive_p stage3_n tail4 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xtail4 tail4 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=260 l=1 nf=26 ad=37.7 as=40.6 pd=267.54 ps=288.12
* 380 ohm, 0.49 V differential; low, so the gates see about 2.2 x 380 ohm x 130 fF with the extracted core
xload4_p vdd drive_p vss sky130_fd_pr__res_high_po w=5.73 l=5.4
xload4_n vdd drive_n vss sky130_fd_pr__res_high_po w=5.73 l=5.4

* output coupling
* 1 pF with the bottom plate on the drain, 10 kohm to vgate (corner near 15 MHz)
xcout_p out_p drive_p sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcout_n out_n drive_n sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xrout_p vgate out_p vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xrout_n vgate out_n vss sky130_fd_pr__res_high_po w=0.35 l=9.8
.ends lo_buffer
