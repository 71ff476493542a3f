lo_buffer transient at 1 GHz, trim code 8

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/lo_buffer.spice
.include ../cells/switch_quad.spice

.option num_threads=1
.temp 27

.param vsupply=1.8 flo=1e9 alo=0.2 rsource=150

* supply ramp and bias
vdd vdd 0 pwl(0 0 5n {vsupply})
ibias 0 ibias dc 50u
vgate vgate 0 dc 1.2

* code 8
vt3 t3 0 pwl(0 0 5n {vsupply})
vt2 t2 0 dc 0
vt1 t1 0 dc 0
vt0 t0 0 dc 0

* lo, 150 ohm a side
vlo_p lo_p 0 sin(0 {alo/2} {flo})
vlo_n lo_n 0 sin(0 {-alo/2} {flo})
rlo_p lo_p in_p {rsource}
rlo_n lo_n in_n {rsource}

xbuffer in_p in_n out_p out_n vgate ibias t3 t2 t1 t0 vdd 0 lo_buffer

* quad load with its tail sinks and drain level
xquad tail_p tail_n out_p out_n drain_p drain_n 0 switch_quad
isink_p tail_p 0 dc 0.3m
isink_n tail_n 0 dc 0.3m
vdrain_p drain_p 0 dc 1.45
vdrain_n drain_n 0 dc 1.45
cwire_p out_p 0 20f
cwire_n out_n 0 20f

.save v(in_p) v(in_n) v(out_p) v(out_n) i(vdd)

.control
set num_threads=1
tran 0.5p 71n 0 1p

let vin = v(in_p) - v(in_n)
let vout = v(out_p) - v(out_n)
let period = 1n
let tstart = 50n
let periods = 20
let tstop = tstart + periods*period

* high time and delay from the zero crossings
let high = 0
let delay = 0
let valid = 1
let rise_last = 0
let k = 1
while k le periods
  let rise_out = -1
  let fall_out = -1
  let rise_in = -1
  let fall_in = -1
  let rise_del = -1
  let fall_del = -1
  meas tran rise_out when vout=0 rise=$&k td=$&tstart > /dev/null
  meas tran fall_out when vout=0 fall=1 td=$&rise_out > /dev/null
  meas tran rise_in when vin=0 rise=$&k td=$&tstart > /dev/null
  meas tran rise_del when vout=0 rise=1 td=$&rise_in > /dev/null
  meas tran fall_in when vin=0 fall=1 td=$&rise_in > /dev/null
  meas tran fall_del when vout=0 fall=1 td=$&fall_in > /dev/null
  if k gt 1
    if abs(rise_out - rise_last - period) gt 0.05*period
      let valid = 0
    end
  end
  if fall_out le rise_out
    let valid = 0
  end
  if fall_del le fall_in
    let valid = 0
  end
  let rise_last = rise_out
  let high = high + fall_out - rise_out
  let delay = delay + (rise_del - rise_in) + (fall_del - fall_in)
  let k = k + 1
end

* single-ended edges at the quad gate, 10 to 90% of the own swing
meas tran out_high max v(out_p) from=$&tstart to=$&tstop > /dev/null
meas tran out_low min v(out_p) from=$&tstart to=$&tstop > /dev/null
let level10 = out_low + 0.1*(out_high - out_low)
let level90 = out_low + 0.9*(out_high - out_low)
let rise_start = -1
let rise_end = -1
let fall_start = -1
let fall_end = -1
meas tran rise_start when v(out_p)=$&level10 rise=1 td=$&tstart > /dev/null
meas tran rise_end when v(out_p)=$&level90 rise=1 td=$&rise_start > /dev/null
meas tran fall_start when v(out_p)=$&level90 fall=1 td=$&tstart > /dev/null
meas tran fall_end when v(out_p)=$&level10 fall=1 td=$&fall_start > /dev/null
if rise_end le rise_start
  let valid = 0
end
if fall_end le fall_start
  let valid = 0
end

meas tran vout_max max vout from=$&tstart to=$&tstop > /dev/null
meas tran vout_min min vout from=$&tstart to=$&tstop > /dev/null
meas tran idd_mean avg i(vdd) from=$&tstart to=$&tstop > /dev/null

if valid
  let duty_error_pct = 100*(high/(periods*period) - 0.5)
  let swing_mv = 1e3*(vout_max - vout_min)/2
  let idd_ma = -1e3*idd_mean
  let delay_ps = 1e12*delay/(2*periods)
  echo duty_error_pct = $&duty_error_pct
  echo swing_mv = $&swing_mv
  echo idd_ma = $&idd_ma
  echo delay_ps = $&delay_ps
  let rise_ps = 1e12*(rise_end - rise_start)
  let fall_ps = 1e12*(fall_end - fall_start)
  echo rise_ps = $&rise_ps
  echo fall_ps = $&fall_ps
else
  echo lo_buffer_tran: output crossings missing or out of order
end
.endc
.end
