* mixer_top

.subckt mixer_top rf_p rf_n lo_p lo_n ibias trim_i3 trim_i2 trim_i1 trim_i0 trim_q3 trim_q2 trim_q1 trim_q0
+ bb_i_p bb_i_n bb_q_p bb_q_n vdd vss

xbias ibias itail_i itail_q icm_i icm_q ibuf0 ibuf45 ibuf90 ibuf135 vg_gm vg_lo vg_hi vdd vss bias_mirror

xnetwork lo_p lo_n ph0_p ph0_n ph45_p ph45_n ph90_p ph90_n ph135_p ph135_n vss lo_network

* lower level trimmed from the pins, upper level tied to code 8
xbuf0 ph0_p ph0_n lo0_p lo0_n vg_lo ibuf0 trim_i3 trim_i2 trim_i1 trim_i0 vdd vss lo_buffer
xbuf45 ph45_p ph45_n lo45_p lo45_n vg_lo ibuf45 trim_q3 trim_q2 trim_q1 trim_q0 vdd vss lo_buffer
xbuf90 ph90_p ph90_n lo90_p lo90_n vg_hi ibuf90 vdd vss vss vss vdd vss lo_buffer
xbuf135 ph135_p ph135_n lo135_p lo135_n vg_hi ibuf135 vdd vss vss vss vdd vss lo_buffer

xcore rf_p rf_n lo0_p lo0_n lo45_p lo45_n lo90_p lo90_n lo135_p lo135_n
+ bb_i_p bb_i_n bb_q_p bb_q_n itail_i itail_q bleed_i bleed_q vg_gm vdd vss mixer_core

* output common-mode loops on the bleed gates, biased from the mirror
xcm_i bb_i_p bb_i_n icm_i bleed_i vdd vss cm_feedback
xcm_q bb_q_p bb_q_n icm_q bleed_q vdd vss cm_feedback

* estimated wire loads, about 0.2 fF/um over the expected run lengths
cw_rf_p rf_p vss 30f
cw_rf_n rf_n vss 30f
cw_ph0_p ph0_p vss 10f
cw_ph0_n ph0_n vss 10f
cw_ph45_p ph45_p vss 10f
cw_ph45_n ph45_n vss 10f
cw_ph90_p ph90_p vss 10f
cw_ph90_n ph90_n vss 10f
cw_ph135_p ph135_p vss 10f
cw_ph135_n ph135_n vss 10f
cw_lo0_p lo0_p vss 20f
cw_lo0_n lo0_n vss 20f
cw_lo45_p lo45_p vss 20f
cw_lo45_n lo45_n vss 20f
cw_lo90_p lo90_p vss 20f
cw_lo90_n lo90_n vss 20f
cw_lo135_p lo135_p vss 20f
cw_lo135_n lo135_n vss 20f
cw_bb_i_p bb_i_p vss 20f
cw_bb_i_n bb_i_n vss 20f
cw_bb_q_p bb_q_p vss 20f
cw_bb_q_n bb_q_n vss 20f
.ends mixer_top
