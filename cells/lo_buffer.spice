* lo_buffer

.subckt lo_buffer_inverter in out vdd vss
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends lo_buffer_inverter

.subckt lo_buffer in_p in_n out_p out_n vgate ibias t3 t2 t1 t0 vdd vss

* tail mirror, 5 uA/um at l=1 in every tail
xmref ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* input common mode: replica of one input device over a replica of its tail
xmcms pbias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcps vcm pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcmp vcm vcm vcm_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcmt vcm_tail vcm_tail vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccm vss vcm sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* input coupling, 300 fF with the bottom plate on the pin
xcip gate_p in_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcin gate_n in_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xrip vcm gate_p vss sky130_fd_pr__res_high_po w=0.35 l=52.7
xrin vcm gate_n vss sky130_fd_pr__res_high_po w=0.35 l=52.7

* first stage, 2 x 100 uA, gate area held down by the input capacitance limit
xm1a o1n gate_p tail1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xm1b o1p gate_n tail1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmt1 tail1 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* 3 kohm, wide for head and body matching
xr1p vdd o1p vss sky130_fd_pr__res_high_po w=2.85 l=25
xr1n vdd o1n vss sky130_fd_pr__res_high_po w=2.85 l=25

* trim cells, unit 0.6 uA, steered into o1n when the bit is high
xmu0 c0 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu1a c1 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu1b c1 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu2a c2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu2b c2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu2c c2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu2d c2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu3a c3 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu3b c3 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu3c c3 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu3d c3 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu3e c3 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu3f c3 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu3g c3 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu3h c3 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmuf cf ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* trim switches
xms0n o1n b0 c0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms0p o1p b0_b c0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms1n o1n b1 c1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms1p o1p b1_b c1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms2n o1n b2 c2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms2p o1p b2_b c2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms3n o1n b3 c3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms3p o1p b3_b c3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsf o1p vdd cf vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trim pins buffered on vdd
xi0a t0 b0_b vdd vss lo_buffer_inverter
xi0b b0_b b0 vdd vss lo_buffer_inverter
xi1a t1 b1_b vdd vss lo_buffer_inverter
xi1b b1_b b1 vdd vss lo_buffer_inverter
xi2a t2 b2_b vdd vss lo_buffer_inverter
xi2b b2_b b2 vdd vss lo_buffer_inverter
xi3a t3 b3_b vdd vss lo_buffer_inverter
xi3b b3_b b3 vdd vss lo_buffer_inverter

* second stage, 2 x 150 uA
xm2a o2n o1p tail2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm2b o2p o1n tail2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmt2 tail2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xr2p vdd o2p vss sky130_fd_pr__res_high_po w=2.85 l=14.5
xr2n vdd o2n vss sky130_fd_pr__res_high_po w=2.85 l=14.5

* output stage, 2 x 350 uA into 800 ohm
xm3a o3n o2p tail3 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xm3b o3p o2n tail3 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmt3 tail3 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=140 l=1 nf=28 ad=20.3 as=21.75 pd=148.12 ps=158.7
xr3p vdd o3p vss sky130_fd_pr__res_high_po w=5.73 l=12.8
xr3n vdd o3n vss sky130_fd_pr__res_high_po w=5.73 l=12.8

* output coupling, 1 pF with the bottom plate on the drain, 20 kohm to vgate
xcop out_p o3p sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcon out_n o3n sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xrop vgate out_p vss sky130_fd_pr__res_high_po w=0.35 l=20.5
xron vgate out_n vss sky130_fd_pr__res_high_po w=0.35 l=20.5
.ends lo_buffer
