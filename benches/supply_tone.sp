* supply_tone: 1 and 10 mhz on vdd to the differential outputs
.include $ROOT/cells/mixer_top.spice
.option num_threads=1
.option klu
* the output tones are microvolts on 1.4 V; 3e-4 reads them as 1e-4 does within 0.1 dB at tt
.option reltol=3e-4
.param flo=500e6 alo=0.5 tone=10m

* supply with both tones, bias from its own bench supply
vdd vdd supply_1m {vdd}
vtone_1m supply_1m supply_10m sin(0 {tone} 1e6)
vtone_10m supply_10m 0 sin(0 {tone} 10e6)
vbench bench 0 {vdd}
iibias bench ibias 50u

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

.save v(vdd) v(bb_i_p) v(bb_i_n) v(bb_q_p) v(bb_q_n)

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
alterparam flo=500e6
reset
* 40 ps holds the worst rejections within 0.3 dB of 20 ps at tt, mismatch off
tran 40p 1.1u 0 40p
wrdata supply_tone_500e6.txt v(vdd) v(bb_i_p) v(bb_i_n) v(bb_q_p) v(bb_q_n)

alterparam flo=1e9
reset
tran 40p 1.1u 0 40p
wrdata supply_tone_1e9.txt v(vdd) v(bb_i_p) v(bb_i_n) v(bb_q_p) v(bb_q_n)
.endc
.end
