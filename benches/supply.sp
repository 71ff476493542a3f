* supply: mean current with the lo running at 1 ghz
.include $ROOT/cells/mixer_top.spice
.option num_threads=1
.param flo=1e9 alo=0.5

* supply ramps up, bias from its own bench supply
vdd vdd 0 pwl(0 0 10n {vdd})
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

.save i(vdd)

.control
tran 10p 160n 0 10p
* 20 lo periods once the bias capacitors have charged
meas tran idd avg i(vdd) from=140n to=160n
let idd_ma = -1e3 * idd
echo "idd_ma = $&idd_ma"
.endc
.end
