* trim: lo rejection search and figures around the whole macro
.param flo=500e6 mode=0
.param ti3=1 ti2=0 ti1=0 ti0=0 tq3=1 tq2=0 tq1=0 tq0=0
.param arf=14.142m alo=0.5
.param beat=10e6 fif=10e6 search_if=20e6
.param settle=40n tone0_on=20n tone90_on=50n tone_off=80n wanted_on=110n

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
* mode 1 is the figure record: tone off, lo tone at 0 and 90 degrees, tone off again, wanted tone
brf rf_tone 0 v = {arf} * (
+ (1 - {mode}) * (sin(2*pi*({flo}+{beat})*time) + sin(2*pi*(2*{flo}+{search_if})*time))
+ + {mode} * (u(time-{settle}-{tone0_on}) * u({settle}+{tone90_on}-time) * sin(2*pi*{flo}*time)
+ + u(time-{settle}-{tone90_on}) * u({settle}+{tone_off}-time) * cos(2*pi*{flo}*time)
+ + u(time-{settle}-{wanted_on}) * sin(2*pi*(2*{flo}+{fif})*time)))
erfp rf_source_p 0 rf_tone 0 1
erfn rf_source_n 0 rf_tone 0 -1
rrfp rf_source_p rf_p 50
rrfn rf_source_n rf_n 50
rterm rf_p rf_n 100

* trim words
vti3 trim_i3 0 {vdd * ti3}
vti2 trim_i2 0 {vdd * ti2}
vti1 trim_i1 0 {vdd * ti1}
vti0 trim_i0 0 {vdd * ti0}
vtq3 trim_q3 0 {vdd * tq3}
vtq2 trim_q2 0 {vdd * tq2}
vtq1 trim_q1 0 {vdd * tq1}
vtq0 trim_q0 0 {vdd * tq0}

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
