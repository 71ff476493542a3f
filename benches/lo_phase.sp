* lo_phase: phase network and buffers, edges at the quad gates
.include $ROOT/cells/mixer_top.spice
.option num_threads=1
.option klu
.param flo=500e6 alo=0.5
.csparam flo={flo}

* supply and bias
vdd vdd 0 {vdd}
iibias vdd ibias 50u

* lo, 50 ohm differential, 4 dbm available
vlop lo_source_p 0 sin(0 {alo} {flo})
vlon lo_source_n 0 sin(0 {-alo} {flo})
rlop lo_source_p lo_p 25
rlon lo_source_n lo_n 25

* rf idle, source and termination in place
rrfp rf_p 0 50
rrfn rf_n 0 50
rterm rf_p rf_n 100

xdut rf_p rf_n lo_p lo_n ibias vdd 0 0 0 vdd 0 0 0 bb_i_p bb_i_n bb_q_p bb_q_n vdd 0 mixer_top

* baseband filter input
rfilter_i bb_i_p bb_i_n 20k
rfilter_q bb_q_p bb_q_n 20k
cfilter_ip bb_i_p 0 1p
cfilter_in bb_i_n 0 1p
cfilter_qp bb_q_p 0 1p
cfilter_qn bb_q_n 0 1p

.save v(xdut.lo0_p) v(xdut.lo0_n) v(xdut.lo45_p) v(xdut.lo45_n)
.save v(xdut.lo90_p) v(xdut.lo90_n) v(xdut.lo135_p) v(xdut.lo135_n)

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
* 20 ps below 1 ghz holds the phase errors within 0.03 deg of 10 ps at tt and two mismatch samples;
* 1 ghz, where the edges are timed and 20 ps moved the phase error by 0.09 deg, keeps 10 ps
alterparam flo=500e6
reset
tran 10p 50n 0 20p
wrdata lo_phase_500e6.txt v(xdut.lo0_p) v(xdut.lo0_n) v(xdut.lo45_p) v(xdut.lo45_n) v(xdut.lo90_p) v(xdut.lo90_n) v(xdut.lo135_p) v(xdut.lo135_n)

alterparam flo=600e6
reset
tran 10p 50n 0 20p
wrdata lo_phase_600e6.txt v(xdut.lo0_p) v(xdut.lo0_n) v(xdut.lo45_p) v(xdut.lo45_n) v(xdut.lo90_p) v(xdut.lo90_n) v(xdut.lo135_p) v(xdut.lo135_n)

alterparam flo=700e6
reset
tran 10p 50n 0 20p
wrdata lo_phase_700e6.txt v(xdut.lo0_p) v(xdut.lo0_n) v(xdut.lo45_p) v(xdut.lo45_n) v(xdut.lo90_p) v(xdut.lo90_n) v(xdut.lo135_p) v(xdut.lo135_n)

alterparam flo=850e6
reset
tran 10p 50n 0 20p
wrdata lo_phase_850e6.txt v(xdut.lo0_p) v(xdut.lo0_n) v(xdut.lo45_p) v(xdut.lo45_n) v(xdut.lo90_p) v(xdut.lo90_n) v(xdut.lo135_p) v(xdut.lo135_n)

alterparam flo=1000e6
reset
tran 10p 50n 0 10p
wrdata lo_phase_1000e6.txt v(xdut.lo0_p) v(xdut.lo0_n) v(xdut.lo45_p) v(xdut.lo45_n) v(xdut.lo90_p) v(xdut.lo90_n) v(xdut.lo135_p) v(xdut.lo135_n)
.endc
.end
