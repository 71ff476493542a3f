* mixer_core

.subckt mixer_core rf_p rf_n lo0_p lo0_n lo45_p lo45_n lo90_p lo90_n lo135_p lo135_n
+ bb_i_p bb_i_n bb_q_p bb_q_n itail_i itail_q ibleed_i ibleed_q vg_gm vdd vss

* i channel: lower quad at 0, upper at 90
xgm_i rf_p rf_n gm_i_p gm_i_n itail_i ibleed_i vg_gm gate_i_p gate_i_n source_i_p source_i_n vdd vss gm_stage
xlower_i gm_i_p gm_i_n lo0_p lo0_n mid_i_p mid_i_n vss switch_quad
xupper_i mid_i_p mid_i_n lo90_p lo90_n bb_i_p bb_i_n vss switch_quad

* q channel: lower quad at 45, upper at 135
xgm_q rf_p rf_n gm_q_p gm_q_n itail_q ibleed_q vg_gm gate_q_p gate_q_n source_q_p source_q_n vdd vss gm_stage
xlower_q gm_q_p gm_q_n lo45_p lo45_n mid_q_p mid_q_n vss switch_quad
xupper_q mid_q_p mid_q_n lo135_p lo135_n bb_q_p bb_q_n vss switch_quad

* loads, 1.2 kohm: about 0.3 mA a side, the level set near 0.8 vdd by cm_feedback
xrl_ip vdd bb_i_p vss sky130_fd_pr__res_high_po w=2.85 l=9.4
xrl_in vdd bb_i_n vss sky130_fd_pr__res_high_po w=2.85 l=9.4
xrl_qp vdd bb_q_p vss sky130_fd_pr__res_high_po w=2.85 l=9.4
xrl_qn vdd bb_q_n vss sky130_fd_pr__res_high_po w=2.85 l=9.4

* 0.5 pF a side, output pole near 100 MHz with the filter load, strips the 2 lo ripple
xco_ip bb_i_p vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xco_in bb_i_n vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xco_qp bb_q_p vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xco_qn bb_q_n vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* no wire loads here: the extracted layout of layout/mixer_core.py carries them
.ends mixer_core
