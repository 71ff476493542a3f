* bias: operating points of bias_mirror and the buffer reference against 1/R
.include $ROOT/cells/mixer_top.spice
.option num_threads=1

* supply and bias
vdd vdd 0 {vdd}
iibias vdd ibias 50u

* lo and rf idle, sources and termination in place
rlop lo_p 0 25
rlon lo_n 0 25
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

* one unit of the buffer's output load, for its resistance at this corner
vunit unit 0 1
xunit unit 0 0 sky130_fd_pr__res_high_po w=5.73 l=7

.control
set wr_singlescale
set numdgt=12
op
let reference_a = abs(@m.xdut.xbias.xmv0.msky130_fd_pr__pfet_01v8[id])
let unit_ohm = -1 / i(vunit)
print reference_a unit_ohm > bias_reference.txt
* saturation of every device of bias_mirror
let vds_min = abs(@m.xdut.xbias.xmin.msky130_fd_pr__nfet_01v8_lvt[vds])
let vdsat_min = abs(@m.xdut.xbias.xmin.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let vds_mn1 = abs(@m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8_lvt[vds])
let vdsat_mn1 = abs(@m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let vds_mn6 = abs(@m.xdut.xbias.xmn6.msky130_fd_pr__nfet_01v8_lvt[vds])
let vdsat_mn6 = abs(@m.xdut.xbias.xmn6.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let vds_mn2 = abs(@m.xdut.xbias.xmn2.msky130_fd_pr__nfet_01v8_lvt[vds])
let vdsat_mn2 = abs(@m.xdut.xbias.xmn2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let vds_mn3 = abs(@m.xdut.xbias.xmn3.msky130_fd_pr__nfet_01v8_lvt[vds])
let vdsat_mn3 = abs(@m.xdut.xbias.xmn3.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let vds_mn4 = abs(@m.xdut.xbias.xmn4.msky130_fd_pr__nfet_01v8_lvt[vds])
let vdsat_mn4 = abs(@m.xdut.xbias.xmn4.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let vds_mn5 = abs(@m.xdut.xbias.xmn5.msky130_fd_pr__nfet_01v8_lvt[vds])
let vdsat_mn5 = abs(@m.xdut.xbias.xmn5.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let vds_mp0 = abs(@m.xdut.xbias.xmp0.msky130_fd_pr__pfet_01v8[vds])
let vdsat_mp0 = abs(@m.xdut.xbias.xmp0.msky130_fd_pr__pfet_01v8[vdsat])
let vds_mp1 = abs(@m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[vds])
let vdsat_mp1 = abs(@m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[vdsat])
let vds_mp2 = abs(@m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[vds])
let vdsat_mp2 = abs(@m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
let vds_mp3 = abs(@m.xdut.xbias.xmp3.msky130_fd_pr__pfet_01v8[vds])
let vdsat_mp3 = abs(@m.xdut.xbias.xmp3.msky130_fd_pr__pfet_01v8[vdsat])
let vds_mgr = abs(@m.xdut.xbias.xmgr.msky130_fd_pr__nfet_01v8_lvt[vds])
let vdsat_mgr = abs(@m.xdut.xbias.xmgr.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let vds_mgf = abs(@m.xdut.xbias.xmgf.msky130_fd_pr__nfet_01v8_lvt[vds])
let vdsat_mgf = abs(@m.xdut.xbias.xmgf.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let vds_msr = abs(@m.xdut.xbias.xmsr.msky130_fd_pr__nfet_01v8_lvt[vds])
let vdsat_msr = abs(@m.xdut.xbias.xmsr.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let vds_mp5 = abs(@m.xdut.xbias.xmp5.msky130_fd_pr__pfet_01v8[vds])
let vdsat_mp5 = abs(@m.xdut.xbias.xmp5.msky130_fd_pr__pfet_01v8[vdsat])
let vds_mp4 = abs(@m.xdut.xbias.xmp4.msky130_fd_pr__pfet_01v8[vds])
let vdsat_mp4 = abs(@m.xdut.xbias.xmp4.msky130_fd_pr__pfet_01v8[vdsat])
let vds_mls = abs(@m.xdut.xbias.xmls.msky130_fd_pr__nfet_01v8_lvt[vds])
let vdsat_mls = abs(@m.xdut.xbias.xmls.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let vds_mvf = abs(@m.xdut.xbias.xmvf.msky130_fd_pr__nfet_01v8_lvt[vds])
let vdsat_mvf = abs(@m.xdut.xbias.xmvf.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let vds_mv0 = abs(@m.xdut.xbias.xmv0.msky130_fd_pr__pfet_01v8[vds])
let vdsat_mv0 = abs(@m.xdut.xbias.xmv0.msky130_fd_pr__pfet_01v8[vdsat])
let vds_mv1 = abs(@m.xdut.xbias.xmv1.msky130_fd_pr__pfet_01v8[vds])
let vdsat_mv1 = abs(@m.xdut.xbias.xmv1.msky130_fd_pr__pfet_01v8[vdsat])
let vds_mv2 = abs(@m.xdut.xbias.xmv2.msky130_fd_pr__pfet_01v8[vds])
let vdsat_mv2 = abs(@m.xdut.xbias.xmv2.msky130_fd_pr__pfet_01v8[vdsat])
let vds_mv3 = abs(@m.xdut.xbias.xmv3.msky130_fd_pr__pfet_01v8[vds])
let vdsat_mv3 = abs(@m.xdut.xbias.xmv3.msky130_fd_pr__pfet_01v8[vdsat])
let vds_mv4 = abs(@m.xdut.xbias.xmv4.msky130_fd_pr__pfet_01v8[vds])
let vdsat_mv4 = abs(@m.xdut.xbias.xmv4.msky130_fd_pr__pfet_01v8[vdsat])
print vds_min vdsat_min vds_mn1 vdsat_mn1 vds_mn6 vdsat_mn6 vds_mn2 vdsat_mn2 vds_mn3 vdsat_mn3 vds_mn4 vdsat_mn4 vds_mn5 vdsat_mn5 vds_mp0 vdsat_mp0 vds_mp1 vdsat_mp1 vds_mp2 vdsat_mp2 vds_mp3 vdsat_mp3 vds_mgr vdsat_mgr vds_mgf vdsat_mgf vds_msr vdsat_msr vds_mp5 vdsat_mp5 vds_mp4 vdsat_mp4 vds_mls vdsat_mls vds_mvf vdsat_mvf vds_mv0 vdsat_mv0 vds_mv1 vdsat_mv1 vds_mv2 vdsat_mv2 vds_mv3 vdsat_mv3 vds_mv4 vdsat_mv4 > bias_devices.txt
.endc
.end
