* top: whole macro downconverting 1.5 ghz
.include $ROOT/cells/mixer_top.spice
.option num_threads=1
.option klu
.param flo=745e6 frf=1.5e9 fif={abs(frf-2*flo)}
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

* saturation voltage probes: a copy of each device at the same terminal voltages, because
* the extracted core has no device names to ask; copies of gm_stage xm1 and switch_quad xm1
.subckt vdsat_gm drain gate source
edrain d 0 drain 0 1
egate g 0 gate 0 1
esource s 0 source 0 1
xcopy d g s 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
.ends vdsat_gm
.subckt vdsat_switch drain gate source
edrain d 0 drain 0 1
egate g 0 gate 0 1
esource s 0 source 0 1
xcopy d g s 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
.ends vdsat_switch
xvdsat_gm_i_1 xdut.xcore.gm_i_p xdut.xcore.gate_i_p xdut.xcore.source_i_p vdsat_gm
xvdsat_gm_i_2 xdut.xcore.gm_i_n xdut.xcore.gate_i_n xdut.xcore.source_i_n vdsat_gm
xvdsat_gm_q_1 xdut.xcore.gm_q_p xdut.xcore.gate_q_p xdut.xcore.source_q_p vdsat_gm
xvdsat_gm_q_2 xdut.xcore.gm_q_n xdut.xcore.gate_q_n xdut.xcore.source_q_n vdsat_gm
xvdsat_lower_i xdut.xcore.mid_i_p xdut.lo0_p xdut.xcore.gm_i_p vdsat_switch
xvdsat_upper_i bb_i_p xdut.lo90_p xdut.xcore.mid_i_p vdsat_switch
xvdsat_lower_q xdut.xcore.mid_q_p xdut.lo45_p xdut.xcore.gm_q_p vdsat_switch
xvdsat_upper_q bb_q_p xdut.lo135_p xdut.xcore.mid_q_p vdsat_switch

.save v(rf_p) v(rf_n) v(bb_i_p) v(bb_i_n) v(bb_q_p) v(bb_q_n)
.save v(xdut.xcore.gm_i_p) v(xdut.xcore.gm_i_n) v(xdut.xcore.mid_i_p) v(xdut.xcore.mid_i_n)
.save v(xdut.xcore.gm_q_p) v(xdut.xcore.gm_q_n) v(xdut.xcore.mid_q_p) v(xdut.xcore.mid_q_n)
.save v(xdut.xcore.source_i_p) v(xdut.xcore.source_i_n)
.save v(xdut.xcore.source_q_p) v(xdut.xcore.source_q_n)

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* saturation voltages at the crossing point
op
let vdsat_gm_i_1 = @m.xvdsat_gm_i_1.xcopy.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vdsat_gm_i_2 = @m.xvdsat_gm_i_2.xcopy.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vdsat_lower_i = @m.xvdsat_lower_i.xcopy.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vdsat_upper_i = @m.xvdsat_upper_i.xcopy.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vdsat_gm_q_1 = @m.xvdsat_gm_q_1.xcopy.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vdsat_gm_q_2 = @m.xvdsat_gm_q_2.xcopy.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vdsat_lower_q = @m.xvdsat_lower_q.xcopy.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vdsat_upper_q = @m.xvdsat_upper_q.xcopy.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let lo_frequency = flo
let if_frequency = fif
let rf_frequency = frf
print lo_frequency if_frequency rf_frequency vdsat_gm_i_1 vdsat_gm_i_2 vdsat_lower_i vdsat_upper_i vdsat_gm_q_1 vdsat_gm_q_2 vdsat_lower_q vdsat_upper_q > top_op.txt

* 40 ps holds the gain within 0.03 dB, the common mode within 0.1 mV and the stack margin within 1.3 mV
* of 20 ps at tt and two mismatch samples, where the step error control takes about 50 ps
tran 20p 250n 0 40p
wrdata top.txt v(rf_p) v(rf_n) v(bb_i_p) v(bb_i_n) v(bb_q_p) v(bb_q_n) v(xdut.xcore.gm_i_p) v(xdut.xcore.gm_i_n) v(xdut.xcore.mid_i_p) v(xdut.xcore.mid_i_n) v(xdut.xcore.gm_q_p) v(xdut.xcore.gm_q_n) v(xdut.xcore.mid_q_p) v(xdut.xcore.mid_q_n) v(xdut.xcore.source_i_p) v(xdut.xcore.source_i_n) v(xdut.xcore.source_q_p) v(xdut.xcore.source_q_n)
.endc
.end
