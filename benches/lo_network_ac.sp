lo_network ac response
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/lo_network.spice

.option num_threads=1
.param cbuf=30f cwire=10f

* 4 dBm from 50 ohm differential, 1.0 V peak open-circuit
vlo_p src_p 0 dc 0 ac 0.5
vlo_n src_n 0 dc 0 ac 0.5 180
rsrc_p src_p in_p 25
rsrc_n src_n in_n 25

xdut in_p in_n p0_p p0_n p45_p p45_n p90_p p90_n p135_p p135_n 0 lo_network

* buffer input and wiring on every output node
cbuf0_p p0_p 0 {cbuf}
cbuf0_n p0_n 0 {cbuf}
cbuf45_p p45_p 0 {cbuf}
cbuf45_n p45_n 0 {cbuf}
cbuf90_p p90_p 0 {cbuf}
cbuf90_n p90_n 0 {cbuf}
cbuf135_p p135_p 0 {cbuf}
cbuf135_n p135_n 0 {cbuf}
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
save in_p in_n p0_p p0_n p45_p p45_n p90_p p90_n p135_p p135_n vlo_p#branch
ac lin 161 400meg 1.2g

let v0 = v(p0_p) - v(p0_n)
let v45 = v(p45_p) - v(p45_n)
let v90 = v(p90_p) - v(p90_n)
let v135 = v(p135_p) - v(p135_n)

* each pair lags the one before it by 45 degrees
let band = (frequency ge 500meg) and (frequency le 1g)
let err1 = abs(180 / pi * ph(v0 / v45) - 45)
let err2 = abs(180 / pi * ph(v45 / v90) - 45)
let err3 = abs(180 / pi * ph(v90 / v135) - 45)
let phase_error_deg = vecmax(band * max(max(err1, err2), err3))

* out-of-band points are lifted above any amplitude before the minimum
let amp = min(min(mag(v0), mag(v45)), min(mag(v90), mag(v135)))
let min_amplitude_mv = 1000 * vecmin(amp + 10 * (1 - band))

* source current into in_p
let zin = mag((v(in_p) - v(in_n)) / (-i(vlo_p)))
* 1 GHz is point 120 of the sweep
let zin_1g_ohm = zin[120]

echo "phase_error_deg = $&phase_error_deg"
echo "min_amplitude_mv = $&min_amplitude_mv"
echo "zin_1g_ohm = $&zin_1g_ohm"
.endc
.end
