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

* copies of a degeneration resistor and a load for their values, because the extracted core
* has no device names to ask
vcopy copy 0 0
xcopy_degeneration copy 0 0 sky130_fd_pr__res_high_po w=5.73 l=1
xcopy_load copy 0 0 sky130_fd_pr__res_high_po w=2.85 l=9.4

* probe current for the load resistors' noise transfer
iprobe 0 bb_i_p dc 0 ac 0

.control
op
let degeneration_ohm = (@r.xcopy_degeneration.rhead[resistance] + @r.xcopy_degeneration.rbody[resistance]) / 2
let load_ohm = @r.xcopy_load.rhead[resistance] + @r.xcopy_load.rbody[resistance]
print degeneration_ohm load_ohm > noise_values.txt

* device noise at the output, res_high_po being noiseless in the kit's model
noise v(bb_i_p, bb_i_n) vrf lin 1 1.5e9 1.5e9
setplot noise1
let device_density = onoise_spectrum^2
print device_density >> noise_values.txt

* gain from the pins and the loads' transimpedance at the same frequency
ac lin 1 1.5e9 1.5e9
let gain = mag((v(bb_i_p) - v(bb_i_n)) / (v(rf_p) - v(rf_n)))
print gain >> noise_values.txt
alter vrf acmag=0
alter iprobe acmag=1
ac lin 1 1.5e9 1.5e9
let load_transimpedance = mag(v(bb_i_p) - v(bb_i_n))
print load_transimpedance >> noise_values.txt
.endc
.end
