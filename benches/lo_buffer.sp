* lo_buffer: duty-cycle error at code 8 and the step per code, lo 1 ghz into one quad's gates
.include $ROOT/cells/switch_quad.spice
.option num_threads=1
.option klu
.param flo=1e9 alo=0.2 rsource=150

* supply and bias
vdd vdd 0 pwl(0 0 5n {vdd})
ibias 0 ibias dc 50u
vgate vgate 0 dc 1.2

* code 8 to 70 ns, 12 to 95 ns, then 4
vt3 t3 0 pwl(0 0 5n {vdd} 95n {vdd} 95.1n 0)
vt2 t2 0 pwl(0 0 70n 0 70.1n {vdd})
vt1 t1 0 dc 0
vt0 t0 0 dc 0

* lo, 150 ohm a side
vlo_p lo_p 0 sin(0 {alo/2} {flo})
vlo_n lo_n 0 sin(0 {-alo/2} {flo})
rlo_p lo_p in_p {rsource}
rlo_n lo_n in_n {rsource}

xdut in_p in_n out_p out_n vgate ibias t3 t2 t1 t0 vdd 0 lo_buffer

* quad gates with their tail sinks and drain level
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
* 5 ps holds the duty-cycle errors within 0.004% and the step within 0.001% of 1 ps at tt
tran 0.5p 120n 0 5p

let vout = v(out_p) - v(out_n)
let period = 1n
* code 8 late, because the extracted buffer's duty cycle still drifts by about 0.01% in 10 ns
* at 60 ns after power-up; the other codes 16 ns after their step
let periods = 8
let starts = vector(3)
let starts[0] = 61.5n
let starts[1] = 86.5n
let starts[2] = 111.5n
let duty = vector(3)
let valid = 1

* high time over whole periods, from the zero crossings
let w = 0
while w lt 3
  let tstart = starts[w]
  let high = 0
  let k = 1
  while k le periods
    let rise_out = -1
    let fall_out = -1
    meas tran rise_out when vout=0 rise=$&k td=$&tstart > /dev/null
    meas tran fall_out when vout=0 fall=1 td=$&rise_out > /dev/null
    if fall_out le rise_out
      let valid = 0
    end
    if fall_out - rise_out gt period
      let valid = 0
    end
    let high = high + fall_out - rise_out
    let k = k + 1
  end
  let duty[w] = 100*(high/(periods*period) - 0.5)
  let w = w + 1
end

if valid
  let duty_error_pct = duty[0]
  let duty_error_code12_pct = duty[1]
  let duty_error_code4_pct = duty[2]
  let step_pct = (duty[1] - duty[2])/8
  echo duty_error_pct = $&duty_error_pct
  echo duty_error_code12_pct = $&duty_error_code12_pct
  echo duty_error_code4_pct = $&duty_error_code4_pct
  echo step_pct = $&step_pct
else
  echo lo_buffer: output crossings missing or out of order
end
.endc
.end
