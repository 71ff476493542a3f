* trim: lo rejection search and figures around the whole macro
.param flo=500e6 mode=0
.param arf=14.142m alo=0.5
.param beat=20e6 fif=10e6 search_if=40e6
.param tone0_a=1 tone90_a=1 off_a=1 tone0_b=1 tone90_b=1 off_b=1 wanted_on=1
.param step_1=1 step_2=2 edge=0.5n
.param ti3_0=1 ti2_0=0 ti1_0=0 ti0_0=0 tq3_0=1 tq2_0=0 tq1_0=0 tq0_0=0
.param ti3_1=1 ti2_1=0 ti1_1=0 ti0_1=0 tq3_1=1 tq2_1=0 tq1_1=0 tq0_1=0
.param ti3_2=1 ti2_2=0 ti1_2=0 ti0_2=0 tq3_2=1 tq2_2=0 tq1_2=0 tq0_2=0

* supply and bias
vdd vdd 0 {vdd}
iibias vdd ibias 50u

* lo, 50 ohm differential, 4 dbm available
vlop lo_source_p 0 sin(0 {alo} {flo})
vlon lo_source_n 0 sin(0 {-alo} {flo})
rlop lo_source_p lo_p 25
rlon lo_source_n lo_n 25

* rf, 100 ohm differential and terminated: -30 dbm per tone
* mode 0 is the search: lo tone offset by the beat, wanted tone riding along at its own if
* mode 1 is the figure record: for each of up to two codes the lo tone at 0 and then at
* 90 degrees between tone-off stretches, then the wanted tone
brf rf_tone 0 v = {arf} * (
+ (1 - {mode}) * (sin(2*pi*({flo}+{beat})*time) + sin(2*pi*(2*{flo}+{search_if})*time))
+ + {mode} * ((u(time-{tone0_a}) * u({tone90_a}-time) + u(time-{tone0_b}) * u({tone90_b}-time)) * sin(2*pi*{flo}*time)
+ + (u(time-{tone90_a}) * u({off_a}-time) + u(time-{tone90_b}) * u({off_b}-time)) * cos(2*pi*{flo}*time)
+ + u(time-{wanted_on}) * sin(2*pi*(2*{flo}+{fif})*time)))
erfp rf_source_p 0 rf_tone 0 1
erfn rf_source_n 0 rf_tone 0 -1
rrfp rf_source_p rf_p 50
rrfn rf_source_n rf_n 50
rterm rf_p rf_n 100

* trim words, up to three codes stepped with real edges
vti3 trim_i3 0 pwl(0 {vdd*ti3_0} {step_1} {vdd*ti3_0} {step_1+edge} {vdd*ti3_1} {step_2} {vdd*ti3_1} {step_2+edge} {vdd*ti3_2})
vti2 trim_i2 0 pwl(0 {vdd*ti2_0} {step_1} {vdd*ti2_0} {step_1+edge} {vdd*ti2_1} {step_2} {vdd*ti2_1} {step_2+edge} {vdd*ti2_2})
vti1 trim_i1 0 pwl(0 {vdd*ti1_0} {step_1} {vdd*ti1_0} {step_1+edge} {vdd*ti1_1} {step_2} {vdd*ti1_1} {step_2+edge} {vdd*ti1_2})
vti0 trim_i0 0 pwl(0 {vdd*ti0_0} {step_1} {vdd*ti0_0} {step_1+edge} {vdd*ti0_1} {step_2} {vdd*ti0_1} {step_2+edge} {vdd*ti0_2})
vtq3 trim_q3 0 pwl(0 {vdd*tq3_0} {step_1} {vdd*tq3_0} {step_1+edge} {vdd*tq3_1} {step_2} {vdd*tq3_1} {step_2+edge} {vdd*tq3_2})
vtq2 trim_q2 0 pwl(0 {vdd*tq2_0} {step_1} {vdd*tq2_0} {step_1+edge} {vdd*tq2_1} {step_2} {vdd*tq2_1} {step_2+edge} {vdd*tq2_2})
vtq1 trim_q1 0 pwl(0 {vdd*tq1_0} {step_1} {vdd*tq1_0} {step_1+edge} {vdd*tq1_1} {step_2} {vdd*tq1_1} {step_2+edge} {vdd*tq1_2})
vtq0 trim_q0 0 pwl(0 {vdd*tq0_0} {step_1} {vdd*tq0_0} {step_1+edge} {vdd*tq0_1} {step_2} {vdd*tq0_1} {step_2+edge} {vdd*tq0_2})

xdut rf_p rf_n lo_p lo_n ibias trim_i3 trim_i2 trim_i1 trim_i0 trim_q3 trim_q2 trim_q1 trim_q0
+ bb_i_p bb_i_n bb_q_p bb_q_n vdd 0 mixer_top

* baseband filter input
rfilter_i bb_i_p bb_i_n 20k
rfilter_q bb_q_p bb_q_n 20k
cfilter_ip bb_i_p 0 1p
cfilter_in bb_i_n 0 1p
cfilter_qp bb_q_p 0 1p
cfilter_qn bb_q_n 0 1p

.save v(bb_i_p) v(bb_i_n) v(bb_q_p) v(bb_q_n)
.save v(xdut.lo0_p) v(xdut.lo0_n) v(xdut.lo45_p) v(xdut.lo45_n)
.save v(xdut.lo90_p) v(xdut.lo90_n) v(xdut.lo135_p) v(xdut.lo135_n)
* the lower buffers' trimmed stage, for the one-hot operating points
.save v(xdut.xbuf0.stage2_p) v(xdut.xbuf0.stage2_n) v(xdut.xbuf45.stage2_p) v(xdut.xbuf45.stage2_n)
