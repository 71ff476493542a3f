* lo_network

* two chains run from the pins, each an rc-cr split followed by one polyphase stage.
* with equal capacitive loads on its outputs a chain gives two pairs exactly 90 degrees
* apart, so only the 45 degrees between the chains is approximate. the rc-cr corners sit
* far outside the band, mirrored about 766 MHz, and the polyphase corners inside it
* even out each pair's amplitudes. the four corners were fitted numerically with the
* resistor body caps and 30 to 50 fF loads: the chains stay within 0.4 degrees of 45
* from 380 MHz to 1.28 GHz, the band with RC at x0.76 to x1.28.
* the resistors are mostly 2.85 um wide, for under 1% mismatch at under 2 fF of body cap.
* every mim cap has its bottom plate (c1) on the lower-impedance node.

.subckt lo_network in_p in_n p0_p p0_n p45_p p45_n p90_p p90_n p135_p p135_n vss

* i chain rc-cr at 3.18 GHz, well above the band
* 141 ohm for low loss, hence the short 5.73 um resistor
xr1ilp in_p i_lp_p vss sky130_fd_pr__res_high_po w=5.73 l=1.21
xr1iln in_n i_lp_n vss sky130_fd_pr__res_high_po w=5.73 l=1.21
xc1ilp i_lp_p vss sky130_fd_pr__cap_mim_m3_1 w=13.16 l=13.16
xc1iln i_lp_n vss sky130_fd_pr__cap_mim_m3_1 w=13.16 l=13.16
xc1ihp i_hp_p in_p sky130_fd_pr__cap_mim_m3_1 w=13.16 l=13.16
xc1ihn i_hp_n in_n sky130_fd_pr__cap_mim_m3_1 w=13.16 l=13.16
xr1ihp i_hp_p vss vss sky130_fd_pr__res_high_po w=5.73 l=1.21
xr1ihn i_hp_n vss vss sky130_fd_pr__res_high_po w=5.73 l=1.21

* i chain polyphase stage at 685 MHz, p0 leads p90 by 90 degrees
xr2i0p i_lp_p p90_p vss sky130_fd_pr__res_high_po w=2.85 l=9.03
xr2i1p i_hp_p p0_p vss sky130_fd_pr__res_high_po w=2.85 l=9.03
xr2i0n i_lp_n p90_n vss sky130_fd_pr__res_high_po w=2.85 l=9.03
xr2i1n i_hp_n p0_n vss sky130_fd_pr__res_high_po w=2.85 l=9.03
xc2i0p p90_p i_hp_n sky130_fd_pr__cap_mim_m3_1 w=9.81 l=9.81
xc2i1p p0_p i_lp_p sky130_fd_pr__cap_mim_m3_1 w=9.81 l=9.81
xc2i0n p90_n i_hp_p sky130_fd_pr__cap_mim_m3_1 w=9.81 l=9.81
xc2i1n p0_n i_lp_n sky130_fd_pr__cap_mim_m3_1 w=9.81 l=9.81

* q chain rc-cr at 185 MHz, well below the band
xr1qlp in_p q_lp_p vss sky130_fd_pr__res_high_po w=2.85 l=4.98
xr1qln in_n q_lp_n vss sky130_fd_pr__res_high_po w=2.85 l=4.98
xc1qlp q_lp_p vss sky130_fd_pr__cap_mim_m3_1 w=24.49 l=24.49
xc1qln q_lp_n vss sky130_fd_pr__cap_mim_m3_1 w=24.49 l=24.49
xc1qhp q_hp_p in_p sky130_fd_pr__cap_mim_m3_1 w=24.49 l=24.49
xc1qhn q_hp_n in_n sky130_fd_pr__cap_mim_m3_1 w=24.49 l=24.49
xr1qhp q_hp_p vss vss sky130_fd_pr__res_high_po w=2.85 l=4.98
xr1qhn q_hp_n vss vss sky130_fd_pr__res_high_po w=2.85 l=4.98

* q chain polyphase stage at 945 MHz, p45 leads p135 by 90 degrees
xr2q0p q_lp_p p135_p vss sky130_fd_pr__res_high_po w=2.85 l=6.97
xr2q1p q_hp_p p45_p vss sky130_fd_pr__res_high_po w=2.85 l=6.97
xr2q0n q_lp_n p135_n vss sky130_fd_pr__res_high_po w=2.85 l=6.97
xr2q1n q_hp_n p45_n vss sky130_fd_pr__res_high_po w=2.85 l=6.97
xc2q0p p135_p q_hp_n sky130_fd_pr__cap_mim_m3_1 w=9.33 l=9.33
xc2q1p p45_p q_lp_p sky130_fd_pr__cap_mim_m3_1 w=9.33 l=9.33
xc2q0n p135_n q_hp_p sky130_fd_pr__cap_mim_m3_1 w=9.33 l=9.33
xc2q1n p45_n q_lp_n sky130_fd_pr__cap_mim_m3_1 w=9.33 l=9.33

.ends lo_network
