* gain: conversion gain at rf 1.0 and 2.0 ghz
.include $ROOT/cells/mixer_top.spice
.option num_threads=1
.option klu
.param flo=505e6 frf=1.0e9 fif={abs(frf-2*flo)}
.param arf=14.142m alo=0.5
.csparam flo={flo}
.csparam fif={fif}
.csparam frf={frf}

* supply and bias
vdd vdd 0 {vdd}
iibias vdd ibias 50u

* lo, 50 ohm differential, 4 dbm available
vlop lo_source_p 0 sin(0 {alo} {flo})
vlon lo_source_n 0 sin(0 {-alo} {flo})
rlop lo_source_p lo_p 25
rlon lo_source_n lo_n 25

* rf, 100 ohm differential and terminated: -30 dbm
vrfp rf_source_p 0 sin(0 {arf} {frf})
vrfn rf_source_n 0 sin(0 {-arf} {frf})
rrfp rf_source_p rf_p 50
rrfn rf_source_n rf_n 50
rterm rf_p rf_n 100

* macro at trim code 8
xdut rf_p rf_n lo_p lo_n ibias vdd 0 0 0 vdd 0 0 0 bb_i_p bb_i_n bb_q_p bb_q_n vdd 0 mixer_top

* baseband filter input
rfilter_i bb_i_p bb_i_n 20k
rfilter_q bb_q_p bb_q_n 20k
cfilter_ip bb_i_p 0 1p
cfilter_in bb_i_n 0 1p
cfilter_qp bb_q_p 0 1p
cfilter_qn bb_q_n 0 1p

.save v(rf_p) v(rf_n) v(bb_i_p) v(bb_i_n) v(bb_q_p) v(bb_q_n)

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* rf 1.0 ghz
* 40 ps holds the gains within 0.01 dB (1 ghz) and 0.06 dB (2 ghz) of 20 ps at tt
tran 20p 250n 0 40p
let lo_frequency = flo
let if_frequency = fif
let rf_frequency = frf
print lo_frequency if_frequency rf_frequency > gain_1g_op.txt
wrdata gain_1g.txt v(rf_p) v(rf_n) v(bb_i_p) v(bb_i_n) v(bb_q_p) v(bb_q_n)

* rf 2.0 ghz
alterparam flo=995e6
alterparam frf=2.0e9
reset
tran 20p 250n 0 40p
let lo_frequency = flo
let if_frequency = fif
let rf_frequency = frf
print lo_frequency if_frequency rf_frequency > gain_2g_op.txt
wrdata gain_2g.txt v(rf_p) v(rf_n) v(bb_i_p) v(bb_i_n) v(bb_q_p) v(bb_q_n)
.endc
.end
