// Real-number model of the SKY130 sub-harmonic I/Q downconverter macro. One rising edge of
// clk advances the model by the step dt; the step is centred on the time t given by the bench.

// Trim decode: code - 8, mid scale reading zero, as a two's-complement word (the code with
// its top bit inverted).
module mixer_trim_decode (
    input  logic [3:0]        code,
    output logic signed [3:0] offset
);
  assign offset = {~code[3], code[2:0]};
endmodule

// sq(u; d) = +1 while frac(u) < 0.5 + d, else -1, at u = f_lo t - phi, averaged over the
// step so that a duty error finer than the step still counts. G(f), the integral of one
// period over [0, f], is f up to 0.5 + d and 1 + 2d - f after it; a step that ends in the
// next period adds that period's mean, 2d. Written out rather than as a function, which costs
// the simulator several times as much a step.
`define SQ_MEAN(out, phi, d) \
  f0 = f_lo * t - width / 2.0 - (phi); \
  f0 = f0 - $floor(f0); \
  f1 = f0 + width; \
  g0 = (f0 < 0.5 + (d)) ? f0 : 1.0 + 2.0 * (d) - f0; \
  g1 = (f1 >= 1.0) ? 2.0 * (d) + f1 - 1.0 : (f1 < 0.5 + (d)) ? f1 : 1.0 + 2.0 * (d) - f1; \
  out = (g1 - g0) / width;

module mixer_model (
    input  logic       clk,
    input  logic       rst,          // clears the pole states
    input  real        t,            // centre of this step, s
    input  real        dt,           // step, s
    input  real        f_lo,         // LO frequency, Hz
    input  real        rf,           // differential RF voltage across the termination, V
    input  logic [3:0] trim_i,
    input  logic [3:0] trim_q,
    input  real        gain_db,      // conversion gain at low IF, 2 f_lo + IF to IF
    input  real        rf_pole_hz,
    input  real        if_pole_hz,
    input  real        vip3_v,       // peak differential input at the third-order intercept
    input  real        duty_lo0,     // duty errors at code 8, fraction of a period
    input  real        duty_lo45,
    input  real        duty_lo90,
    input  real        duty_lo135,
    input  real        weight_i_b0,  // duty error per trim bit, signed
    input  real        weight_i_b1,
    input  real        weight_i_b2,
    input  real        weight_i_b3,
    input  real        weight_q_b0,
    input  real        weight_q_b1,
    input  real        weight_q_b2,
    input  real        weight_q_b3,
    output real        mix_i,        // commutated signal before the IF pole
    output real        mix_q,
    output real        bb_i,         // differential baseband voltages
    output real        bb_q
);
  localparam real PI = 3.141592653589793;

  // LO phases as fractions of a period
  localparam real PHI_LO0 = 0.0;
  localparam real PHI_LO45 = 0.125;
  localparam real PHI_LO90 = 0.25;
  localparam real PHI_LO135 = 0.375;

  logic signed [3:0] offset_i, offset_q;

  mixer_trim_decode decode_i (.code(trim_i), .offset(offset_i));
  mixer_trim_decode decode_q (.code(trim_q), .offset(offset_q));

  // d_lower(code) = d_lower_mid + sum_b (bit_b(code) - bit_b(8)) w_b; in the two's-complement
  // offset the top bit weighs negative, which is bit_3(code) - 1
  function real duty_lower(input real mid, input logic signed [3:0] offset,
                           input real w0, input real w1, input real w2, input real w3);
    duty_lower = mid + offset[0] * w0 + offset[1] * w1 + offset[2] * w2 - offset[3] * w3;
  endfunction

  // first-order low-pass, exact for an input held over the step
  function real pole_step(input real pole_hz, input real step);
    pole_step = 1.0 - $exp(-2.0 * PI * pole_hz * step);
  endfunction

  // Terms of the step, computed when their inputs change.
  // G = (2/pi) a1: the two levels' product is a +-1 square wave at 2 f_lo whose fundamental,
  // 4/pi, takes half of the RF amplitude to IF (the fundamentals' product alone, 8/pi^2, would
  // have a1 = G pi^2/4, which reads 3.92 dB high)
  real a1, alpha_rf, alpha_if, width, duty_lo0_code, duty_lo45_code;
  always @* a1 = 10.0 ** (gain_db / 20.0) * PI / 2.0;
  always @* alpha_rf = pole_step(rf_pole_hz, dt);
  always @* alpha_if = pole_step(if_pole_hz, dt);
  always @* width = f_lo * dt;  // the step in LO periods
  always @* duty_lo0_code = duty_lower(duty_lo0, offset_i, weight_i_b0, weight_i_b1, weight_i_b2, weight_i_b3);
  always @* duty_lo45_code = duty_lower(duty_lo45, offset_q, weight_q_b0, weight_q_b1, weight_q_b2, weight_q_b3);

  real v_rf, y, f0, f1, g0, g1;
  real sq_lo0, sq_lo45, sq_lo90, sq_lo135;

  always @(posedge clk) begin
    if (rst) begin
      v_rf = 0.0;
      mix_i = 0.0;
      mix_q = 0.0;
      bb_i = 0.0;
      bb_q = 0.0;
    end else begin
      // RF pole
      v_rf = v_rf + alpha_rf * (rf - v_rf);

      // transconductor, y = a1 (v - (4/3) v^3 / vip3^2): the cubic's intercept lands at vip3;
      // the two channels' transconductors alike
      y = a1 * (v_rf - (4.0 / 3.0) * v_rf * v_rf * v_rf / (vip3_v * vip3_v));

      // each buffer's square wave over the step
      `SQ_MEAN(sq_lo0, PHI_LO0, duty_lo0_code)
      `SQ_MEAN(sq_lo45, PHI_LO45, duty_lo45_code)
      `SQ_MEAN(sq_lo90, PHI_LO90, duty_lo90)
      `SQ_MEAN(sq_lo135, PHI_LO135, duty_lo135)

      // commutation, s = sq(lower) sq(upper): the product of the two means is the mean of the
      // product while no step holds an edge of both levels, which the bench's step and duty
      // limits keep true; I by lo0 then lo90, Q by lo45 then lo135
      mix_i = y * sq_lo0 * sq_lo90;
      mix_q = y * sq_lo45 * sq_lo135;

      // IF pole
      bb_i = bb_i + alpha_if * (mix_i - bb_i);
      bb_q = bb_q + alpha_if * (mix_q - bb_q);
    end
  end
endmodule

`undef SQ_MEAN
