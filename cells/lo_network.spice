* lo_network

.subckt lo_network in_p in_n p0_p p0_n p45_p p45_n p90_p p90_n p135_p p135_n vss
* four paths of two rc lattices each, in parallel from the pins. unloaded, a lattice
* with series r and crossed c is the all-pass (1 - sRC)/(1 + sRC). the eight poles and
* resistance levels were fitted numerically so that each pair lags the one before it by
* 45 degrees within about 1 degree for RC from x0.76 to x1.28, at the kit's hh, ll, hl
* and lh sections, and with 30 to 50 fF on every output node. the first lattices in
* parallel keep the input near 220 ohm at 1 GHz.
* the fit holds the kit's head resistance, body capacitance and mim edge, so the values
* are not round.
* every resistor is 2.85 um wide, so a poly width shift scales all of them alike.

* p0 path
* 776 ohm, 271 fF, pole 757 MHz
xrp0a_p in_p p0_mid_p vss sky130_fd_pr__res_high_po w=2.85 l=5.55
xrp0a_n in_n p0_mid_n vss sky130_fd_pr__res_high_po w=2.85 l=5.55
xcp0a_p in_p p0_mid_n sky130_fd_pr__cap_mim_m3_1 w=11.49 l=11.49
xcp0a_n in_n p0_mid_p sky130_fd_pr__cap_mim_m3_1 w=11.49 l=11.49
* 605 ohm, 28 fF, pole 9.4 GHz, mainly sets the output impedance
xrp0b_p p0_mid_p p0_p vss sky130_fd_pr__res_high_po w=2.85 l=4.05
xrp0b_n p0_mid_n p0_n vss sky130_fd_pr__res_high_po w=2.85 l=4.05
xcp0b_p p0_mid_p p0_n sky130_fd_pr__cap_mim_m3_1 w=3.58 l=3.58
xcp0b_n p0_mid_n p0_p sky130_fd_pr__cap_mim_m3_1 w=3.58 l=3.58

* p45 path
* 1.66 kohm, 226 fF, pole 425 MHz
xrp45a_p in_p p45_mid_p vss sky130_fd_pr__res_high_po w=2.85 l=13.30
xrp45a_n in_n p45_mid_n vss sky130_fd_pr__res_high_po w=2.85 l=13.30
xcp45a_p in_p p45_mid_n sky130_fd_pr__cap_mim_m3_1 w=10.47 l=10.47
xcp45a_n in_n p45_mid_p sky130_fd_pr__cap_mim_m3_1 w=10.47 l=10.47
* 1.04 kohm, 45 fF, pole 3.43 GHz
xrp45b_p p45_mid_p p45_p vss sky130_fd_pr__res_high_po w=2.85 l=7.87
xrp45b_n p45_mid_n p45_n vss sky130_fd_pr__res_high_po w=2.85 l=7.87
xcp45b_p p45_mid_p p45_n sky130_fd_pr__cap_mim_m3_1 w=4.57 l=4.57
xcp45b_n p45_mid_n p45_p sky130_fd_pr__cap_mim_m3_1 w=4.57 l=4.57

* p90 path
* 2.25 kohm, 342 fF, pole 207 MHz
xrp90a_p in_p p90_mid_p vss sky130_fd_pr__res_high_po w=2.85 l=18.47
xrp90a_n in_n p90_mid_n vss sky130_fd_pr__res_high_po w=2.85 l=18.47
xcp90a_p in_p p90_mid_n sky130_fd_pr__cap_mim_m3_1 w=12.92 l=12.92
xcp90a_n in_n p90_mid_p sky130_fd_pr__cap_mim_m3_1 w=12.92 l=12.92
* 1.37 kohm, 76 fF, pole 1.54 GHz
xrp90b_p p90_mid_p p90_p vss sky130_fd_pr__res_high_po w=2.85 l=10.71
xrp90b_n p90_mid_n p90_n vss sky130_fd_pr__res_high_po w=2.85 l=10.71
xcp90b_p p90_mid_p p90_n sky130_fd_pr__cap_mim_m3_1 w=6.01 l=6.01
xcp90b_n p90_mid_n p90_p sky130_fd_pr__cap_mim_m3_1 w=6.01 l=6.01

* p135 path
* 3.19 kohm, 546 fF, pole 91 MHz
xrp135a_p in_p p135_mid_p vss sky130_fd_pr__res_high_po w=2.85 l=26.73
xrp135a_n in_n p135_mid_n vss sky130_fd_pr__res_high_po w=2.85 l=26.73
xcp135a_p in_p p135_mid_n sky130_fd_pr__cap_mim_m3_1 w=16.37 l=16.37
xcp135a_n in_n p135_mid_p sky130_fd_pr__cap_mim_m3_1 w=16.37 l=16.37
* 1.90 kohm, 109 fF, pole 771 MHz
xrp135b_p p135_mid_p p135_p vss sky130_fd_pr__res_high_po w=2.85 l=15.41
xrp135b_n p135_mid_n p135_n vss sky130_fd_pr__res_high_po w=2.85 l=15.41
xcp135b_p p135_mid_p p135_n sky130_fd_pr__cap_mim_m3_1 w=7.22 l=7.22
xcp135b_n p135_mid_n p135_p sky130_fd_pr__cap_mim_m3_1 w=7.22 l=7.22
.ends lo_network
