* model: the real-number model's terms, probed on the macro's own instances
.param flo=990e6 alo=0.5
.param arf1=0 frf1=2.000e9 arf2=0 frf2=2.010e9
.param ti3=1 ti2=0 ti1=0 ti0=0 tq3=1 tq2=0 tq1=0 tq0=0

* supply and bias
vdd vdd 0 {vdd}
iibias vdd ibias 50u

* lo, 50 ohm differential, 4 dbm available
vlop lo_source_p 0 sin(0 {alo} {flo})
vlon lo_source_n 0 sin(0 {-alo} {flo})
rlop lo_source_p lo_p 25
rlon lo_source_n lo_n 25

* rf, 100 ohm differential and terminated: up to two tones
brf rf_tone 0 v = {arf1} * sin(2*pi*{frf1}*time) + {arf2} * sin(2*pi*{frf2}*time)
erfp rf_source_p 0 rf_tone 0 1
erfn rf_source_n 0 rf_tone 0 -1
rrfp rf_source_p rf_p 50
rrfn rf_source_n rf_n 50
rterm rf_p rf_n 100

* static trim words
vti3 trim_i3 0 {vdd*ti3}
vti2 trim_i2 0 {vdd*ti2}
vti1 trim_i1 0 {vdd*ti1}
vti0 trim_i0 0 {vdd*ti0}
vtq3 trim_q3 0 {vdd*tq3}
vtq2 trim_q2 0 {vdd*tq2}
vtq1 trim_q1 0 {vdd*tq1}
vtq0 trim_q0 0 {vdd*tq0}

xdut rf_p rf_n lo_p lo_n ibias trim_i3 trim_i2 trim_i1 trim_i0 trim_q3 trim_q2 trim_q1 trim_q0
+ bb_i_p bb_i_n bb_q_p bb_q_n vdd 0 mixer_top

* output impedance: a differential test current, zero but in the ac run
iout_i bb_i_n bb_i_p dc 0 ac 1
iout_q bb_q_n bb_q_p dc 0 ac 1

* baseband filter input
rfilter_i bb_i_p bb_i_n 20k
rfilter_q bb_q_p bb_q_n 20k
cfilter_ip bb_i_p 0 1p
cfilter_in bb_i_n 0 1p
cfilter_qp bb_q_p 0 1p
cfilter_qn bb_q_n 0 1p
