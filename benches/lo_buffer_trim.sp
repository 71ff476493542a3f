lo_buffer trim steps at 500 MHz

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/lo_buffer.spice
.include ../cells/switch_quad.spice

.option num_threads=1
.temp 27

.param vsupply=1.8 flo=500e6 alo=0.2 rsource=150
.param bit3=1 bit2=0 bit1=0 bit0=0

* supply ramp and bias
vdd vdd 0 pwl(0 0 5n {vsupply})
ibias 0 ibias dc 50u
vgate vgate 0 dc 1.2

* trim pins follow the supply
et3 t3 0 vdd 0 {bit3}
et2 t2 0 vdd 0 {bit2}
et1 t1 0 vdd 0 {bit1}
et0 t0 0 vdd 0 {bit0}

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

.save v(out_p) v(out_n)

.control
set num_threads=1
let period = 2n
let tstart = 50n
let periods = 20
let amplitude = 0.2
let codes = vector(5)
let codes[0] = 0
let codes[1] = 4
let codes[2] = 8
let codes[3] = 12
let codes[4] = 15
let offsets = vector(5)
let valid = 1

* input-referred offset from the duty-cycle error, pi A d
let i = 0
while i lt 5
  let code = codes[i]
  let b3 = floor(code/8)
  let b2 = floor((code - 8*b3)/4)
  let b1 = floor((code - 8*b3 - 4*b2)/2)
  let b0 = code - 8*b3 - 4*b2 - 2*b1
  alterparam bit3 = $&b3
  alterparam bit2 = $&b2
  alterparam bit1 = $&b1
  alterparam bit0 = $&b0
  reset
  tran 0.5p 91n 0 1p
  let vout = v(out_p) - v(out_n)
  let high = 0
  let rise_last = 0
  let k = 1
  while k le periods
    let rise_out = -1
    let fall_out = -1
    meas tran rise_out when vout=0 rise=$&k td=$&tstart > /dev/null
    meas tran fall_out when vout=0 fall=1 td=$&rise_out > /dev/null
    if k gt 1
      if abs(rise_out - rise_last - period) gt 0.05*period
        let valid = 0
      end
    end
    if fall_out le rise_out
      let valid = 0
    end
    let rise_last = rise_out
    let high = high + fall_out - rise_out
    let k = k + 1
  end
  let duty = high/(periods*period) - 0.5
  let offsets[i] = 1e3*pi*amplitude*duty
  let duty_pct = 100*duty
  let offset_mv = offsets[i]
  if valid
    echo duty_error_pct_code$&code = $&duty_pct
    echo vos_mv_code$&code = $&offset_mv
  end
  destroy
  let i = i + 1
end

let lsb_mv = (offsets[4] - offsets[0])/15
let monotonic = 1
let i = 1
while i lt 5
  if offsets[i] le offsets[i-1]
    let monotonic = 0
  end
  let i = i + 1
end
if valid
  echo lsb_mv = $&lsb_mv
  echo monotonic = $&monotonic
else
  echo lo_buffer_trim: output crossings missing or out of order
end
.endc
.end
