// Bench of the macro model. Options:
//   +terms=PATH     terms file, lines "name = value", '#' starts a comment (required)
//   +run=NAME       two_tone, gain, lor or all (default all)
//   +pin_dbm=P      level of each tone of the two-tone and gain runs, dBm available into 100 ohm
//                   (default -30)
//   +steps=N        model steps per LO period (default 256, at least 64)
// Terms, each required by the runs that read it (lor reads them all):
//   gain_db                     conversion gain at low IF, 2 f_lo + IF to IF, dB
//   rf_pole_hz, if_pole_hz      first-order poles before the transconductor and at the output
//   vip3_v                      peak differential input voltage at the third-order intercept
//   duty_lo0_<lo>, duty_lo45_<lo>, duty_lo90_<lo>, duty_lo135_<lo>
//                               duty error of each LO buffer at code 8, fraction of a period
//   weight_i_b0_<lo> .. weight_i_b3_<lo>, weight_q_b0_<lo> .. weight_q_b3_<lo>
//                               duty error per trim bit of lo0 (I) and lo45 (Q), signed fraction
// with <lo> = 500m and 1g, the LO frequencies. The two-tone and gain runs hold code 8 at 990 MHz
// and read the 1g duty errors but no weights, which multiply zero at code 8.
// Figures are printed as "name = number".
module mixer_model_tb;
  localparam real PI = 3.141592653589793;
  localparam real R_DIFF = 100.0;          // differential termination, ohm
  localparam real P_LOR_DBM = -30.0;       // both LO rejection tones
  localparam real IF_LOR = 10e6;
  localparam real WINDOW_LOR = 100e-9;     // one period of IF_LOR
  localparam real F_LO_TWO_TONE = 990e6;
  localparam real F_TONE_1 = 2.000e9;
  localparam real F_TONE_2 = 2.010e9;
  localparam real WINDOW_TWO_TONE = 100e-9; // one period of the 10 MHz spacing
  localparam real F_GAIN = 2.0e9;          // single tone, IF 20 MHz
  localparam real WINDOW_GAIN = 100e-9;    // whole periods of the LO and the IF
  localparam int LEAK_PERIODS = 2;
  localparam real SETTLE_TAUS = 16.0;      // exp(-16): below 1e-6 of the step response
  localparam real DUTY_LIMIT = 0.1;        // keeps the two levels' edges out of one step

  localparam int N_TERMS = 28;
  string term_name[N_TERMS];
  real term_value[N_TERMS];
  bit term_given[N_TERMS];

  logic clk = 0, rst = 0;
  real t = 0.0, dt = 1e-12, f_lo = 1e9, rf = 0.0;
  logic [3:0] trim_i = 4'd8, trim_q = 4'd8;
  real gain_db, rf_pole_hz, if_pole_hz, vip3_v;
  real duty_lo0, duty_lo45, duty_lo90, duty_lo135;
  real weight_i_b0, weight_i_b1, weight_i_b2, weight_i_b3;
  real weight_q_b0, weight_q_b1, weight_q_b2, weight_q_b3;
  real mix_i, mix_q, bb_i, bb_q;

  mixer_model dut (.*);

  integer steps_per_period = 256;

  function automatic bit is_space(input byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd13 || c == 8'd10;  // space, tab, cr, lf
  endfunction

  function automatic string strip(input string s);
    int first, last;
    first = 0;
    last = s.len() - 1;
    while (first <= last && is_space(s[first])) first++;
    while (last >= first && is_space(s[last])) last--;
    if (first > last) return "";
    return s.substr(first, last);
  endfunction

  function automatic int find_char(input string s, input byte c);
    for (int k = 0; k < s.len(); k++) if (s[k] == c) return k;
    return -1;
  endfunction

  function automatic int term_index(input string name);
    for (int k = 0; k < N_TERMS; k++) if (term_name[k] == name) return k;
    return -1;
  endfunction

  function automatic real term(input string name);
    int k;
    k = term_index(name);
    if (k < 0) $fatal(1, "bench asks for %s, which is not a term", name);
    if (!term_given[k]) $fatal(1, "terms file lacks the term %s", name);
    return term_value[k];
  endfunction

  task automatic name_terms;
    string los[2];
    string buffers[4];
    int k;
    los = '{"500m", "1g"};
    buffers = '{"lo0", "lo45", "lo90", "lo135"};
    term_name[0] = "gain_db";
    term_name[1] = "rf_pole_hz";
    term_name[2] = "if_pole_hz";
    term_name[3] = "vip3_v";
    k = 4;
    foreach (los[l]) begin
      foreach (buffers[b]) begin
        term_name[k] = $sformatf("duty_%s_%s", buffers[b], los[l]);
        k++;
      end
      for (int bit_ = 0; bit_ < 4; bit_++) begin
        term_name[k] = $sformatf("weight_i_b%0d_%s", bit_, los[l]);
        term_name[k + 1] = $sformatf("weight_q_b%0d_%s", bit_, los[l]);
        k += 2;
      end
    end
  endtask

  task automatic read_terms(input string path);
    integer fd, line_no, hash, equals, k, count;
    string line, name, text, rest;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "terms file %s cannot be opened", path);
    line_no = 0;
    while ($fgets(line, fd)) begin
      line_no++;
      hash = find_char(line, "#");
      if (hash == 0) line = "";
      else if (hash > 0) line = line.substr(0, hash - 1);
      line = strip(line);
      if (line.len() == 0) continue;
      equals = find_char(line, "=");
      if (equals <= 0 || equals == line.len() - 1)
        $fatal(1, "%s line %0d is not \"name = value\": %s", path, line_no, line);
      name = strip(line.substr(0, equals - 1));
      text = strip(line.substr(equals + 1, line.len() - 1));
      count = $sscanf(text, "%f%s", value, rest);
      if (count != 1)
        $fatal(1, "%s line %0d: value of %s is not a number: %s", path, line_no, name, text);
      k = term_index(name);
      if (k < 0) $fatal(1, "%s line %0d: unknown term %s", path, line_no, name);
      if (term_given[k]) $fatal(1, "%s line %0d: term %s given twice", path, line_no, name);
      term_value[k] = value;
      term_given[k] = 1;
    end
    $fclose(fd);
  endtask

  task automatic check_terms(input bit trimmed);
    string los[2];
    real reach;
    los = '{"500m", "1g"};
    if (term("rf_pole_hz") <= 0.0 || term("if_pole_hz") <= 0.0 || term("vip3_v") <= 0.0)
      $fatal(1, "rf_pole_hz, if_pole_hz and vip3_v must be positive");
    foreach (los[l]) begin
      if (!trimmed && los[l] != "1g") continue;
      // the trimmed levels at their farthest code
      reach = $abs(term({"duty_lo0_", los[l]}));
      if (trimmed) for (int b = 0; b < 4; b++) reach += $abs(term($sformatf("weight_i_b%0d_%s", b, los[l])));
      if (reach > DUTY_LIMIT) $fatal(1, "lo0 at %s reaches a duty error of %g over the codes, beyond the model's %g", los[l], reach, DUTY_LIMIT);
      reach = $abs(term({"duty_lo45_", los[l]}));
      if (trimmed) for (int b = 0; b < 4; b++) reach += $abs(term($sformatf("weight_q_b%0d_%s", b, los[l])));
      if (reach > DUTY_LIMIT) $fatal(1, "lo45 at %s reaches a duty error of %g over the codes, beyond the model's %g", los[l], reach, DUTY_LIMIT);
      if ($abs(term({"duty_lo90_", los[l]})) > DUTY_LIMIT || $abs(term({"duty_lo135_", los[l]})) > DUTY_LIMIT)
        $fatal(1, "duty error of lo90 or lo135 at %s beyond the model's %g", los[l], DUTY_LIMIT);
    end
  endtask

  // the terms of one LO frequency onto the model, and the step
  task automatic select_lo(input string lo, input real frequency, input bit trimmed);
    f_lo = frequency;
    dt = 1.0 / (steps_per_period * frequency);
    gain_db = term("gain_db");
    rf_pole_hz = term("rf_pole_hz");
    if_pole_hz = term("if_pole_hz");
    vip3_v = term("vip3_v");
    duty_lo0 = term({"duty_lo0_", lo});
    duty_lo45 = term({"duty_lo45_", lo});
    duty_lo90 = term({"duty_lo90_", lo});
    duty_lo135 = term({"duty_lo135_", lo});
    if (trimmed) begin
      weight_i_b0 = term({"weight_i_b0_", lo});
      weight_i_b1 = term({"weight_i_b1_", lo});
      weight_i_b2 = term({"weight_i_b2_", lo});
      weight_i_b3 = term({"weight_i_b3_", lo});
      weight_q_b0 = term({"weight_q_b0_", lo});
      weight_q_b1 = term({"weight_q_b1_", lo});
      weight_q_b2 = term({"weight_q_b2_", lo});
      weight_q_b3 = term({"weight_q_b3_", lo});
    end else begin
      weight_i_b0 = 0.0; weight_i_b1 = 0.0; weight_i_b2 = 0.0; weight_i_b3 = 0.0;
      weight_q_b0 = 0.0; weight_q_b1 = 0.0; weight_q_b2 = 0.0; weight_q_b3 = 0.0;
    end
  endtask

  // step index in the current measure; the model's step n is centred on t = n dt, and its
  // outputs stand at the step's end
  integer n;

  task automatic restart;
    rst = 1;
    #1 clk = 1;
    #1 clk = 0;
    rst = 0;
    n = 0;
    t = 0.0;
  endtask

  // available power into the differential termination: V_peak = sqrt(2 R P)
  function automatic real peak_volts(input real p_dbm);
    return $sqrt(2.0 * R_DIFF * 1e-3 * 10.0 ** (p_dbm / 10.0));
  endfunction

  function automatic real db20(input real ratio);
    return 20.0 * $log10(ratio);
  endfunction

  function automatic integer settle_steps(input real pole_hz);
    return $rtoi($ceil(SETTLE_TAUS / (2.0 * PI * pole_hz) / dt));
  endfunction

  // steps in a window that must hold whole LO periods
  function automatic integer window_steps(input real window);
    real periods;
    periods = window * f_lo;
    if ($abs(periods - $floor(periods + 0.5)) > 1e-9 * periods)
      $fatal(1, "window of %g s is not a whole number of LO periods at %g Hz", window, f_lo);
    return $rtoi($floor(periods + 0.5)) * steps_per_period;
  endfunction

  function automatic real smaller(input real a, input real b);
    return (a < b) ? a : b;
  endfunction

  // RF a1 cos(2 pi f1 t) + a2 cos(2 pi f2 t); after a settle, single-bin correlations of
  // bb_i at f_bin1 and f_bin2 and of bb_q at f_bin1 over a window of whole periods give the
  // amplitudes; the bins' phasors turn by recurrence, which per step costs less than a cosine
  task run_window(input real a1, input real f1, input real a2, input real f2, input real window,
                  input real f_bin1, input real f_bin2,
                  output real amp_i1, output real amp_i2, output real amp_q1);
    integer settle, length;
    real c1, s1, c2, s2, turn_c1, turn_s1, turn_c2, turn_s2, next;
    real i1_c, i1_s, i2_c, i2_s, q1_c, q1_s;
    settle = settle_steps(smaller(rf_pole_hz, if_pole_hz));
    length = window_steps(window);
    i1_c = 0.0; i1_s = 0.0; i2_c = 0.0; i2_s = 0.0; q1_c = 0.0; q1_s = 0.0;
    turn_c1 = $cos(2.0 * PI * f_bin1 * dt); turn_s1 = $sin(2.0 * PI * f_bin1 * dt);
    turn_c2 = $cos(2.0 * PI * f_bin2 * dt); turn_s2 = $sin(2.0 * PI * f_bin2 * dt);
    restart;
    while (n < settle + length) begin
      rf = a1 * $cos(2.0 * PI * f1 * t) + a2 * $cos(2.0 * PI * f2 * t);
      #1 clk = 1;
      #1 clk = 0;
      n++;
      t = n * dt;
      if (n == settle + 1) begin
        // phasors at the end of the first window step
        c1 = $cos(2.0 * PI * f_bin1 * (t - dt / 2.0)); s1 = $sin(2.0 * PI * f_bin1 * (t - dt / 2.0));
        c2 = $cos(2.0 * PI * f_bin2 * (t - dt / 2.0)); s2 = $sin(2.0 * PI * f_bin2 * (t - dt / 2.0));
      end
      if (n > settle) begin
        i1_c += bb_i * c1; i1_s += bb_i * s1;
        i2_c += bb_i * c2; i2_s += bb_i * s2;
        q1_c += bb_q * c1; q1_s += bb_q * s1;
        next = c1 * turn_c1 - s1 * turn_s1; s1 = s1 * turn_c1 + c1 * turn_s1; c1 = next;
        next = c2 * turn_c2 - s2 * turn_s2; s2 = s2 * turn_c2 + c2 * turn_s2; c2 = next;
      end
    end
    amp_i1 = 2.0 * $sqrt(i1_c ** 2 + i1_s ** 2) / length;
    amp_i2 = 2.0 * $sqrt(i2_c ** 2 + i2_s ** 2) / length;
    amp_q1 = 2.0 * $sqrt(q1_c ** 2 + q1_s ** 2) / length;
  endtask

  // mean of the commutated output over whole LO periods for RF a cos(2 pi f_lo t + phase)
  // (a = 0 for the tone off); only the RF pole needs settling
  task run_dc(input real amplitude, input real phase_deg, output real dc_i, output real dc_q);
    integer settle, length;
    real sum_i, sum_q, phase;
    settle = settle_steps(rf_pole_hz);
    length = LEAK_PERIODS * steps_per_period;
    phase = phase_deg * PI / 180.0;
    sum_i = 0.0;
    sum_q = 0.0;
    restart;
    while (n < settle + length) begin
      rf = amplitude * $cos(2.0 * PI * f_lo * t + phase);
      #1 clk = 1;
      #1 clk = 0;
      n++;
      t = n * dt;
      if (n > settle) begin
        sum_i += mix_i;
        sum_q += mix_q;
      end
    end
    dc_i = sum_i / length;
    dc_q = sum_q / length;
  endtask

  task automatic two_tone(input real p_in_dbm);
    real a, fund_i, im3_i, unused;
    select_lo("1g", F_LO_TWO_TONE, 0);
    trim_i = 4'd8;
    trim_q = 4'd8;
    a = peak_volts(p_in_dbm);
    run_window(a, F_TONE_1, a, F_TONE_2, WINDOW_TWO_TONE,
               F_TONE_1 - 2.0 * F_LO_TWO_TONE, 2.0 * F_TONE_1 - F_TONE_2 - 2.0 * F_LO_TWO_TONE,
               fund_i, im3_i, unused);
    $display("two_tone_gain_db = %.4f", db20(fund_i / a));
    // input-referred: IIP3 = P_in + (20 log|fund| - 20 log|im3|) / 2
    $display("iip3_dbm = %.4f", p_in_dbm + (db20(fund_i) - db20(im3_i)) / 2.0);
  endtask

  task automatic gain(input real p_in_dbm);
    real a, wanted_i, wanted_q, unused;
    select_lo("1g", F_LO_TWO_TONE, 0);
    trim_i = 4'd8;
    trim_q = 4'd8;
    a = peak_volts(p_in_dbm);
    run_window(a, F_GAIN, 0.0, 0.0, WINDOW_GAIN, F_GAIN - 2.0 * F_LO_TWO_TONE, F_GAIN - 2.0 * F_LO_TWO_TONE,
               wanted_i, unused, wanted_q);
    $display("gain_2g_db = %.4f", db20(smaller(wanted_i, wanted_q) / a));
  endtask

  real lor_worst[2][16];

  task automatic lor;
    string los[2];
    real frequencies[2];
    real a, wanted_i, wanted_q, unused, on0_i, on0_q, on90_i, on90_q, off_i, off_q, lor_i, lor_q;
    integer best_i, best_q;
    los = '{"500m", "1g"};
    frequencies = '{500e6, 1e9};
    a = peak_volts(P_LOR_DBM);
    foreach (los[l]) begin
      select_lo(los[l], frequencies[l], 1);
      for (int code = 0; code < 16; code++) begin
        trim_i = code;
        trim_q = code;
        run_window(a, 2.0 * f_lo + IF_LOR, 0.0, 0.0, WINDOW_LOR, IF_LOR, IF_LOR, wanted_i, unused, wanted_q);
        run_dc(a, 0.0, on0_i, on0_q);
        run_dc(a, 90.0, on90_i, on90_q);
        run_dc(0.0, 0.0, off_i, off_q);
        // LOR = wanted / |leak|, the leak a vector from the tone at 0 and at 90 degrees
        lor_i = db20(wanted_i / $sqrt((on0_i - off_i) ** 2 + (on90_i - off_i) ** 2));
        lor_q = db20(wanted_q / $sqrt((on0_q - off_q) ** 2 + (on90_q - off_q) ** 2));
        $display("lor_%s_i_%0d_db = %.4f", los[l], code, lor_i);
        $display("lor_%s_q_%0d_db = %.4f", los[l], code, lor_q);
        lor_worst[0][code] = (l == 0) ? lor_i : smaller(lor_worst[0][code], lor_i);
        lor_worst[1][code] = (l == 0) ? lor_q : smaller(lor_worst[1][code], lor_q);
      end
    end
    // model optimum: the code whose lower LOR of the two LO frequencies is highest
    best_i = 0;
    best_q = 0;
    for (int code = 1; code < 16; code++) begin
      if (lor_worst[0][code] > lor_worst[0][best_i]) best_i = code;
      if (lor_worst[1][code] > lor_worst[1][best_q]) best_q = code;
    end
    $display("opt_i = %0d", best_i);
    $display("opt_q = %0d", best_q);
  endtask

  initial begin
    string path, run;
    real p_in_dbm;
    if (!$value$plusargs("terms=%s", path)) $fatal(1, "no terms file: give +terms=PATH");
    if (!$value$plusargs("run=%s", run)) run = "all";
    if (!$value$plusargs("pin_dbm=%f", p_in_dbm)) p_in_dbm = -30.0;
    if (!$value$plusargs("steps=%d", steps_per_period)) steps_per_period = 256;
    if (steps_per_period < 64) $fatal(1, "+steps=%0d: at least 64 steps per LO period", steps_per_period);
    if (run != "all" && run != "two_tone" && run != "gain" && run != "lor")
      $fatal(1, "unknown run %s: two_tone, gain, lor or all", run);
    name_terms;
    read_terms(path);
    check_terms(run == "all" || run == "lor");
    if (run == "all" || run == "two_tone") two_tone(p_in_dbm);
    if (run == "all" || run == "gain") gain(p_in_dbm);
    if (run == "all" || run == "lor") lor;
    $finish(0);
  end
endmodule
