* cmfb: loop gain of the output common-mode loops, lo held static
.option num_threads=1
.param steer=0.2

* supply and bias
vdd vdd 0 {vdd}
iibias vdd ibias 50u
xbias ibias itail_i itail_q icm_i icm_q ibuf0 ibuf45 ibuf90 ibuf135 vg_gm vg_lo vg_hi vdd 0 bias_mirror
vbuf0 ibuf0 0 0.6
vbuf45 ibuf45 0 0.6
vbuf90 ibuf90 0 0.6
vbuf135 ibuf135 0 0.6

* quad gates around the replica levels, each quad stepped through both states and its crossing
vsteer_lower steer_lower 0 {steer}
vsteer_upper steer_upper 0 {steer}
blo0p lo0_p 0 v = v(vg_lo) + v(steer_lower)
blo0n lo0_n 0 v = v(vg_lo) - v(steer_lower)
blo45p lo45_p 0 v = v(vg_lo) + v(steer_lower)
blo45n lo45_n 0 v = v(vg_lo) - v(steer_lower)
blo90p lo90_p 0 v = v(vg_hi) + v(steer_upper)
blo90n lo90_n 0 v = v(vg_hi) - v(steer_upper)
blo135p lo135_p 0 v = v(vg_hi) + v(steer_upper)
blo135n lo135_n 0 v = v(vg_hi) - v(steer_upper)

* rf idle, source and termination in place
rrfp rf_p 0 50
rrfn rf_n 0 50
rterm rf_p rf_n 100

xcore rf_p rf_n lo0_p lo0_n lo45_p lo45_n lo90_p lo90_n lo135_p lo135_n
+ bb_i_p bb_i_n bb_q_p bb_q_n itail_i itail_q bleed_i bleed_q vg_gm vdd 0 mixer_core
xcm_i bb_i_p bb_i_n icm_i drive_i vdd 0 cm_feedback
xcm_q bb_q_p bb_q_n icm_q drive_q vdd 0 cm_feedback

* loop broken at the bleed gates: series voltage and shunt current injection (Middlebrook)
vinj_i bleed_i drive_i dc 0 ac 0
iinj_i 0 bleed_i dc 0 ac 0
vinj_q bleed_q drive_q dc 0 ac 0
iinj_q 0 bleed_q dc 0 ac 0

* baseband filter input
rfilter_i bb_i_p bb_i_n 20k
rfilter_q bb_q_p bb_q_n 20k
cfilter_ip bb_i_p 0 1p
cfilter_in bb_i_n 0 1p
cfilter_qp bb_q_p 0 1p
cfilter_qn bb_q_n 0 1p

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* one file per lo state, channel and injection, named by the two steering levels
foreach lower 0.2 -0.2 0
  foreach upper 0.2 -0.2 0
    alter vsteer_lower dc=$lower
    alter vsteer_upper dc=$upper
    op
    let out_cm_i = (v(bb_i_p) + v(bb_i_n)) / 2
    let out_cm_q = (v(bb_q_p) + v(bb_q_n)) / 2
    echo lower $lower upper $upper
    print out_cm_i out_cm_q

    foreach channel i q
      alter vinj_{$channel} acmag=1
      ac dec 40 1e3 1e9
      wrdata cmfb_{$lower}_{$upper}_{$channel}_voltage.txt v(drive_{$channel}) v(bleed_{$channel})
      alter vinj_{$channel} acmag=0

      alter iinj_{$channel} acmag=1
      ac dec 40 1e3 1e9
      wrdata cmfb_{$lower}_{$upper}_{$channel}_current.txt i(vinj_{$channel})
      alter iinj_{$channel} acmag=0
    end
  end
end
.endc
.end
