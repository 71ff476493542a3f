* noise: dsb noise figure estimate from .noise, one switching state held
.option num_threads=1
.param frf=1.5e9 steer=0.2

* supply and bias
vdd vdd 0 {vdd}
iibias vdd ibias 50u
xbias ibias itail_i itail_q ibleed_i ibleed_q ibuf0 ibuf45 ibuf90 ibuf135 vg_gm vg_lo vg_hi vdd 0 bias_mirror
vbuf0 ibuf0 0 0.6
vbuf45 ibuf45 0 0.6
vbuf90 ibuf90 0 0.6
vbuf135 ibuf135 0 0.6

* quads held in one switching state around the replica gate levels; ngspice has no periodic
* noise analysis, so the lo buffers are left out of this estimate
blo0p lo0_p 0 v = v(vg_lo) + {steer}
blo0n lo0_n 0 v = v(vg_lo) - {steer}
blo45p lo45_p 0 v = v(vg_lo) + {steer}
blo45n lo45_n 0 v = v(vg_lo) - {steer}
blo90p lo90_p 0 v = v(vg_hi) + {steer}
blo90n lo90_n 0 v = v(vg_hi) - {steer}
blo135p lo135_p 0 v = v(vg_hi) + {steer}
blo135n lo135_n 0 v = v(vg_hi) - {steer}

* rf source and termination, noiseless: the source noise is the reference and is added by hand
vrf rf_source_p rf_source_n dc 0 ac 1
vrfground rf_source_n 0 0
rrfp rf_source_p rf_p 50 noisy=0
rrfn rf_source_n rf_n 50 noisy=0
rterm rf_p rf_n 100 noisy=0

xcore rf_p rf_n lo0_p lo0_n lo45_p lo45_n lo90_p lo90_n lo135_p lo135_n
+ bb_i_p bb_i_n bb_q_p bb_q_n itail_i itail_q ibleed_i ibleed_q vg_gm vdd 0 mixer_core

* baseband filter input, noiseless
rfilter_i bb_i_p bb_i_n 20k noisy=0
rfilter_q bb_q_p bb_q_n 20k noisy=0
cfilter_ip bb_i_p 0 1p
cfilter_in bb_i_n 0 1p
cfilter_qp bb_q_p 0 1p
cfilter_qn bb_q_n 0 1p

.control
* every device's noise at the output, the res_high_po loads and degeneration among them
noise v(bb_i_p, bb_i_n) vrf lin 1 1.5e9 1.5e9
setplot noise1
let output_density = onoise_spectrum^2
print output_density > noise_values.txt

* gain from the pins at the same frequency
ac lin 1 1.5e9 1.5e9
let gain = mag((v(bb_i_p) - v(bb_i_n)) / (v(rf_p) - v(rf_n)))
print gain >> noise_values.txt
.endc
.end
