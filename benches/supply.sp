* supply: mean current with the lo running at 1 ghz, output common mode after power-up
.include $ROOT/cells/mixer_top.spice
.option num_threads=1
.option klu
.param flo=1e9 alo=0.5

* supply ramps up, bias from its own bench supply
vdd vdd 0 pwl(0 0 10n {vdd})
vbench bench 0 {vdd}
iibias bench ibias pwl(0 50u 1 50u)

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

* bleed gates held at vss or vdd through the supply ramp, open in the first run
.model hold sw vt=0.5 vh=0.1 ron=10 roff=1e12
vhold_low_i hold_low_i 0 pwl(0 0 1 0)
vhold_high_i hold_high_i 0 pwl(0 0 1 0)
vhold_low_q hold_low_q 0 pwl(0 0 1 0)
vhold_high_q hold_high_q 0 pwl(0 0 1 0)
shold_low_i xdut.bleed_i 0 hold_low_i 0 hold
shold_high_i xdut.bleed_i vdd hold_high_i 0 hold
shold_low_q xdut.bleed_q 0 hold_low_q 0 hold
shold_high_q xdut.bleed_q vdd hold_high_q 0 hold

.save i(vdd) v(bb_i_p) v(bb_i_n) v(bb_q_p) v(bb_q_n)

.control
let out_cm = vector(6)

* the loops slew for about 100 ns once the bias is up, so every run ends 20 lo periods after 380 ns;
* 80 ps holds the current within 0.01% and the levels within 0.1 mV of 40 ps at tt
tran 40p 400n 0 80p
meas tran idd avg i(vdd) from=380n to=400n
let idd_ma = -1e3 * idd
echo "idd_ma = $&idd_ma"
meas tran i_p avg v(bb_i_p) from=380n to=400n
meas tran i_n avg v(bb_i_n) from=380n to=400n
meas tran q_p avg v(bb_q_p) from=380n to=400n
meas tran q_n avg v(bb_q_n) from=380n to=400n
let out_cm[0] = (i_p + i_n) / 2
let out_cm[1] = (q_p + q_n) / 2

* i gates held at vss and q gates at vdd until 20 ns
alter @vhold_low_i[pwl] = [ 0 1 20n 1 20.1n 0 ]
alter @vhold_high_q[pwl] = [ 0 1 20n 1 20.1n 0 ]
tran 40p 400n 0 80p
meas tran i_p avg v(bb_i_p) from=380n to=400n
meas tran i_n avg v(bb_i_n) from=380n to=400n
meas tran q_p avg v(bb_q_p) from=380n to=400n
meas tran q_n avg v(bb_q_n) from=380n to=400n
let out_cm[2] = (i_p + i_n) / 2
let out_cm[3] = (q_p + q_n) / 2

* gates free, ibias arriving 10 ns after the supply
alter @vhold_low_i[pwl] = [ 0 0 1 0 ]
alter @vhold_high_q[pwl] = [ 0 0 1 0 ]
alter @iibias[pwl] = [ 0 0 20n 0 21n 50u ]
tran 40p 400n 0 80p
meas tran i_p avg v(bb_i_p) from=380n to=400n
meas tran i_n avg v(bb_i_n) from=380n to=400n
meas tran q_p avg v(bb_q_p) from=380n to=400n
meas tran q_n avg v(bb_q_n) from=380n to=400n
let out_cm[4] = (i_p + i_n) / 2
let out_cm[5] = (q_p + q_n) / 2

print out_cm
let out_cm_low_v = vecmin(out_cm)
let out_cm_high_v = vecmax(out_cm)
echo "out_cm_low_v = $&out_cm_low_v"
echo "out_cm_high_v = $&out_cm_high_v"
.endc
.end
