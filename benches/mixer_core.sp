* mixer_core: conversion gain of the core at rf 2 ghz, lo drive with the buffers' edges and source impedance
.include $ROOT/cells/bias_mirror.spice
.option num_threads=1
.option klu
.param flo=995e6 frf=2.0e9 fif={abs(frf-2*flo)}
.param arf=14.142m alo=0.2 tlo={1/flo}
* 125 ps from 10 to 90%
.param tedge=156p
.csparam flo={flo}
.csparam fif={fif}
.csparam frf={frf}

* supply and bias
vdd vdd 0 {vdd}
iibias vdd ibias 50u
xbias ibias itail_i itail_q ibleed_i ibleed_q ibuf0 ibuf45 ibuf90 ibuf135 vg_gm vg_lo vg_hi vdd 0 bias_mirror
rbuf0 ibuf0 0 1k
rbuf45 ibuf45 0 1k
rbuf90 ibuf90 0 1k
rbuf135 ibuf135 0 1k

* lo, 0.2 v peak a side about the gate levels, 800 ohm like a buffer output
elevel_lo level_lo 0 vg_lo 0 1
elevel_hi level_hi 0 vg_hi 0 1
vlo0p drive0_p level_lo pulse({-alo} {alo} 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo0n drive0_n level_lo pulse({alo} {-alo} 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo45p drive45_p level_lo pulse({-alo} {alo} {tlo/8} {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo45n drive45_n level_lo pulse({alo} {-alo} {tlo/8} {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo90p drive90_p level_hi pulse({-alo} {alo} {tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo90n drive90_n level_hi pulse({alo} {-alo} {tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo135p drive135_p level_hi pulse({-alo} {alo} {3*tlo/8} {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo135n drive135_n level_hi pulse({alo} {-alo} {3*tlo/8} {tedge} {tedge} {tlo/2-tedge} {tlo})
rlo0p drive0_p lo0_p 800
rlo0n drive0_n lo0_n 800
rlo45p drive45_p lo45_p 800
rlo45n drive45_n lo45_n 800
rlo90p drive90_p lo90_p 800
rlo90n drive90_n lo90_n 800
rlo135p drive135_p lo135_p 800
rlo135n drive135_n lo135_n 800

* rf, 100 ohm differential and terminated: -30 dbm
vrfp rf_source_p 0 sin(0 {arf} {frf})
vrfn rf_source_n 0 sin(0 {-arf} {frf})
rrfp rf_source_p rf_p 50
rrfn rf_source_n rf_n 50
rterm rf_p rf_n 100

xdut rf_p rf_n lo0_p lo0_n lo45_p lo45_n lo90_p lo90_n lo135_p lo135_n
+ bb_i_p bb_i_n bb_q_p bb_q_n itail_i itail_q ibleed_i ibleed_q vg_gm vdd 0 mixer_core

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
* 20 ps holds the gain within 0.02 dB of 10 ps at tt
tran 10p 250n 0 20p
let lo_frequency = flo
let if_frequency = fif
let rf_frequency = frf
print lo_frequency if_frequency rf_frequency > mixer_core_op.txt
wrdata mixer_core.txt v(rf_p) v(rf_n) v(bb_i_p) v(bb_i_n) v(bb_q_p) v(bb_q_n)
.endc
.end
