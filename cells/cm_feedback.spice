* cm_feedback

.subckt cm_feedback bb_p bb_n ibias bleed vdd vss

* sense, three 20 kohm units a side to the tap and two in parallel below it: a quarter of the output
* common mode, low enough for a pmos pair at 1.71 V; 120 kohm across the outputs costs about 0.15 dB
xrs_p1 bb_p sense_p1 vss sky130_fd_pr__res_high_po w=0.69 l=42
xrs_p2 sense_p1 sense_p2 vss sky130_fd_pr__res_high_po w=0.69 l=42
xrs_p3 sense_p2 sense vss sky130_fd_pr__res_high_po w=0.69 l=42
xrs_n1 bb_n sense_n1 vss sky130_fd_pr__res_high_po w=0.69 l=42
xrs_n2 sense_n1 sense_n2 vss sky130_fd_pr__res_high_po w=0.69 l=42
xrs_n3 sense_n2 sense vss sky130_fd_pr__res_high_po w=0.69 l=42
xrd1 sense vss vss sky130_fd_pr__res_high_po w=0.69 l=42
xrd2 sense vss vss sky130_fd_pr__res_high_po w=0.69 l=42

* target, a fifth of vdd from the same unit, so the output settles at 0.8 vdd
xrt1 vdd target_1 vss sky130_fd_pr__res_high_po w=0.69 l=42
xrt2 target_1 target_2 vss sky130_fd_pr__res_high_po w=0.69 l=42
xrt3 target_2 target_3 vss sky130_fd_pr__res_high_po w=0.69 l=42
xrt4 target_3 target vss sky130_fd_pr__res_high_po w=0.69 l=42
xrt5 target vss vss sky130_fd_pr__res_high_po w=0.69 l=42

* 50 uA from bias_mirror, a fifth of it to the tail
xmbias ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xmtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* pmos pair on its own well, target on the diode side; wide, since pfet_01v8 needs 1.19 V of
* source-gate voltage at 5 uA at ss_cold and the tail must stay saturated above it
xm1 left target tail tail sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xm2 error sense tail tail sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* small mirror, so its pole stays well above unity gain
xm3 left left vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 error left vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dominant pole, unity gain at 6.6 to 11 MHz over the corners, well below the output pole near 87 MHz
xcc error vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* sink from the bleed master, which sits only 0.37 V above vss at ss_cold; the source resistor
* bounds the bleed while the loop slews at power-up
xmx bleed error drive vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xrx drive vss vss sky130_fd_pr__res_high_po w=0.69 l=4
.ends cm_feedback
