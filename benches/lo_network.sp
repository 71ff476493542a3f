* lo_network: phase error from 45 degrees between adjacent phases, LO 500 MHz to 1 GHz, into the four buffers' inputs
.include $ROOT/cells/bias_mirror.spice
.include $ROOT/cells/lo_buffer.spice
.option num_threads=1
* wiring from the network's top edge to the buffers, not in the network's extraction
.param cwire=10f

* supply and bias as in mixer_top, so the buffers sit at their own operating point
vdd vdd 0 {vdd}
iibias vdd ibias 50u
xbias ibias itail_i itail_q ibleed_i ibleed_q ibuf0 ibuf45 ibuf90 ibuf135 vg_gm vg_lo vg_hi vdd 0 bias_mirror
ritail_i itail_i 0 1k
ritail_q itail_q 0 1k
ribleed_i ibleed_i vdd 1k
ribleed_q ibleed_q vdd 1k

* 4 dBm from 50 ohm differential, 1.0 V peak open-circuit
vlo_p src_p 0 dc 0 ac 0.5
vlo_n src_n 0 dc 0 ac 0.5 180
rsrc_p src_p in_p 25
rsrc_n src_n in_n 25

xdut in_p in_n p0_p p0_n p45_p p45_n p90_p p90_n p135_p p135_n 0 lo_network

* the four buffers as in mixer_top, lower level at the mid trim code, each output into a quad's gates
xbuf0 p0_p p0_n lo0_p lo0_n vg_lo ibuf0 vdd 0 0 0 vdd 0 lo_buffer
xbuf45 p45_p p45_n lo45_p lo45_n vg_lo ibuf45 vdd 0 0 0 vdd 0 lo_buffer
xbuf90 p90_p p90_n lo90_p lo90_n vg_hi ibuf90 vdd 0 0 0 vdd 0 lo_buffer
xbuf135 p135_p p135_n lo135_p lo135_n vg_hi ibuf135 vdd 0 0 0 vdd 0 lo_buffer
cq0_p lo0_p 0 40f
cq0_n lo0_n 0 40f
cq45_p lo45_p 0 40f
cq45_n lo45_n 0 40f
cq90_p lo90_p 0 40f
cq90_n lo90_n 0 40f
cq135_p lo135_p 0 40f
cq135_n lo135_n 0 40f
cwire0_p p0_p 0 {cwire}
cwire0_n p0_n 0 {cwire}
cwire45_p p45_p 0 {cwire}
cwire45_n p45_n 0 {cwire}
cwire90_p p90_p 0 {cwire}
cwire90_n p90_n 0 {cwire}
cwire135_p p135_p 0 {cwire}
cwire135_n p135_n 0 {cwire}

.control
set num_threads=1
save in_p in_n p0_p p0_n p45_p p45_n p90_p p90_n p135_p p135_n
ac lin 51 500meg 1g

let v0 = v(p0_p) - v(p0_n)
let v45 = v(p45_p) - v(p45_n)
let v90 = v(p90_p) - v(p90_n)
let v135 = v(p135_p) - v(p135_n)

* each pair lags the one before it by 45 degrees, and p0 with p and n swapped (180) lags p135
let err1 = abs(180 / pi * ph(v0 / v45) - 45)
let err2 = abs(180 / pi * ph(v45 / v90) - 45)
let err3 = abs(180 / pi * ph(v90 / v135) - 45)
let err4 = abs(180 / pi * ph(v135 / (-v0)) - 45)
let err = max(max(err1, err2), max(err3, err4))
let phase_error_deg = vecmax(err)
* the ends of the sweep
let phase_error_500m_deg = err[0]
let phase_error_1g_deg = err[50]
let amp = min(min(mag(v0), mag(v45)), min(mag(v90), mag(v135)))
let min_amplitude_mv = 1000 * vecmin(amp)

echo "phase_error_deg = $&phase_error_deg"
echo "phase_error_500m_deg = $&phase_error_500m_deg"
echo "phase_error_1g_deg = $&phase_error_1g_deg"
echo "min_amplitude_mv = $&min_amplitude_mv"
.endc
.end
