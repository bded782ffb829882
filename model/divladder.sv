// Real-number model of the divladder DAC, set up from a parameter file.
`timescale 1ns/1ps

module divladder #(parameter string PARAMS = "model_params.txt") (
  input  logic       CLK,
  input  logic [9:0] D,
  input  logic [5:0] TOS,
  input  logic [3:0] TMSB,
  output real        OUT
);

  localparam int  BITS = 10;
  localparam int  CODES = 1 << BITS;
  localparam int  TOS_CODES = 64;
  localparam int  TMSB_CODES = 16;
  localparam int  TERMINATION_SWITCH_UNITS = 8;
  localparam real STEP_NS = 0.2;                 // output update interval

  // PARAMETERS
  real vcm, a0, ru_ohm, rs_ohm, offset_v;
  real tos_v [0:TOS_CODES-1];
  real weight [0:BITS-1];
  real tmsb_v [0:TMSB_CODES-1];
  real delay_s, slew_v_per_s, tau1_s, tau2_s, share1;
  real lag_up_s, lag_down_s;                     // step area over the step, by code direction
  real lag_up_s_per_v, lag_down_s_per_v;         // growth of that lag with the step
  real glitch_make [0:BITS-1];                   // V s, a bit turning on
  real glitch_break [0:BITS-1];                  // V s, a bit turning off
  real shape_s;                                  // area of a unit step's two lags

  real conductance [0:CODES-1];                  // IOUT into the on legs, S
  bit  loaded = 0;

  string names [$];
  real   values [$];
  bit    seen [$];

  // PARAMETER FILE

  function automatic void add_name(input string name);
    names.push_back(name);
    values.push_back(0.0);
    seen.push_back(1'b0);
  endfunction

  function automatic void list_names();
    add_name("vcm");
    add_name("a0");
    add_name("ru_ohm");
    add_name("rs_ohm");
    add_name("offset_v");
    for (int k = 0; k < TOS_CODES; k++) add_name($sformatf("tos_v_%0d", k));
    for (int k = 0; k < BITS; k++) add_name($sformatf("weight_%0d", k));
    for (int k = 0; k < TMSB_CODES; k++) add_name($sformatf("tmsb_v_%0d", k));
    add_name("delay_s");
    add_name("slew_v_per_s");
    add_name("tau1_s");
    add_name("tau2_s");
    add_name("share1");
    add_name("lag_up_s");
    add_name("lag_down_s");
    add_name("lag_up_s_per_v");
    add_name("lag_down_s_per_v");
    for (int k = 0; k < BITS; k++) add_name($sformatf("glitch_make_%0d", k));
    for (int k = 0; k < BITS; k++) add_name($sformatf("glitch_break_%0d", k));
  endfunction

  function automatic int name_index(input string name);
    for (int i = 0; i < names.size(); i++)
      if (names[i] == name) return i;
    return -1;
  endfunction

  function automatic real value_of(input string name);
    return values[name_index(name)];
  endfunction

  function automatic string without_comment(input string line);
    for (int i = 0; i < line.len(); i++) begin
      if (line[i] == "#") begin
        if (i == 0) return "";
        return line.substr(0, i - 1);
      end
    end
    return line;
  endfunction

  function automatic bit is_digit(input byte c);
    return c >= "0" && c <= "9";
  endfunction

  // decimal number with optional sign, fraction and exponent (no nan or inf)
  function automatic bit is_number(input string text);
    int i = 0;
    int digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      digits = 0;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic void read_parameters();
    int    fd, line_number, fields, index;
    string line, name, text, extra;

    if (loaded) return;
    list_names();
    fd = $fopen(PARAMS, "r");
    if (fd == 0) $fatal(1, "divladder: cannot open parameter file %s", PARAMS);
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      fields = $sscanf(without_comment(line), "%s %s %s", name, text, extra);
      if (fields <= 0) continue;
      if (fields != 2)
        $fatal(1, "divladder: %s:%0d: expected a name and one value", PARAMS, line_number);
      index = name_index(name);
      if (index < 0) $fatal(1, "divladder: %s:%0d: unknown parameter %s", PARAMS, line_number, name);
      if (seen[index]) $fatal(1, "divladder: %s:%0d: %s given twice", PARAMS, line_number, name);
      if (!is_number(text))
        $fatal(1, "divladder: %s:%0d: %s is not a number: %s", PARAMS, line_number, name, text);
      values[index] = text.atoreal();
      seen[index] = 1'b1;
    end
    $fclose(fd);
    for (int i = 0; i < names.size(); i++)
      if (!seen[i]) $fatal(1, "divladder: %s: parameter %s missing", PARAMS, names[i]);

    vcm = value_of("vcm");
    a0 = value_of("a0");
    ru_ohm = value_of("ru_ohm");
    rs_ohm = value_of("rs_ohm");
    offset_v = value_of("offset_v");
    for (int k = 0; k < TOS_CODES; k++) tos_v[k] = value_of($sformatf("tos_v_%0d", k));
    for (int k = 0; k < BITS; k++) weight[k] = value_of($sformatf("weight_%0d", k));
    for (int k = 0; k < TMSB_CODES; k++) tmsb_v[k] = value_of($sformatf("tmsb_v_%0d", k));
    delay_s = value_of("delay_s");
    slew_v_per_s = value_of("slew_v_per_s");
    tau1_s = value_of("tau1_s");
    tau2_s = value_of("tau2_s");
    share1 = value_of("share1");
    lag_up_s = value_of("lag_up_s");
    lag_down_s = value_of("lag_down_s");
    lag_up_s_per_v = value_of("lag_up_s_per_v");
    lag_down_s_per_v = value_of("lag_down_s_per_v");
    for (int k = 0; k < BITS; k++) begin
      glitch_make[k] = value_of($sformatf("glitch_make_%0d", k));
      glitch_break[k] = value_of($sformatf("glitch_break_%0d", k));
    end

    // RANGE CHECKS
    if (a0 <= 0) $fatal(1, "divladder: %s: a0 must be positive", PARAMS);
    if (ru_ohm <= 0) $fatal(1, "divladder: %s: ru_ohm must be positive", PARAMS);
    if (rs_ohm < 0) $fatal(1, "divladder: %s: rs_ohm must not be negative", PARAMS);
    for (int k = 0; k < BITS; k++)
      if (weight[k] <= 0) $fatal(1, "divladder: %s: weight_%0d must be positive", PARAMS, k);
    if (delay_s < 0) $fatal(1, "divladder: %s: delay_s must not be negative", PARAMS);
    if (slew_v_per_s <= 0) $fatal(1, "divladder: %s: slew_v_per_s must be positive", PARAMS);
    if (tau1_s <= 0 || tau2_s <= 0) $fatal(1, "divladder: %s: tau1_s and tau2_s must be positive", PARAMS);
    shape_s = share1 * tau1_s + (1 - share1) * tau2_s;

    for (int code = 0; code < CODES; code++) conductance[code] = ladder_conductance(code);
    loaded = 1;
  endfunction

  // LADDER CONDUCTANCE

  function automatic real switch_ohm(input int bit_index);
    if (bit_index >= 3) return rs_ohm / (1 << (bit_index - 3));
    return rs_ohm * (1 << (3 - bit_index));
  endfunction

  // IOUT driven at 1 V with VREF and DUMP at 0 V. The series nodes N0..N8 form a
  // tridiagonal system, eliminated in the same order as tools/superpose.py so
  // that both agree to rounding.
  function automatic real ladder_conductance(input int code);
    localparam int NODES = BITS - 1;
    real leg [0:BITS-1];
    real top [0:BITS-1];
    real diagonal [0:NODES-1];
    real rhs [0:NODES-1];
    real upper [0:NODES-1];
    real termination, series, pivot, into_iout;

    for (int k = 0; k < BITS; k++) leg[k] = 2 * ru_ohm + switch_ohm(k);
    termination = 2 * ru_ohm + TERMINATION_SWITCH_UNITS * rs_ohm;
    series = 1.0 / ru_ohm;
    for (int node = 0; node < NODES; node++) begin
      diagonal[node] = 2 * series + 1.0 / leg[node];
      rhs[node] = (code >> node & 1) ? 1.0 / leg[node] : 0.0;
    end
    diagonal[0] += 1.0 / termination - series;

    for (int node = 0; node < NODES; node++) begin
      pivot = diagonal[node] + (node > 0 ? series * upper[node - 1] : 0.0);
      upper[node] = -series / pivot;
      if (node > 0) rhs[node] += series * rhs[node - 1];
      rhs[node] /= pivot;
    end
    for (int node = NODES - 2; node >= 0; node--) rhs[node] -= upper[node] * rhs[node + 1];

    for (int node = 0; node < NODES; node++) top[node] = rhs[node];
    top[BITS - 1] = 0.0;
    into_iout = 0.0;
    for (int k = 0; k < BITS; k++)
      if (code >> k & 1) into_iout += (top[k] - 1.0) / leg[k];
    return -into_iout;
  endfunction

  // SETTLED OUTPUT
  // OUT - VCM = -S + v_i (1 + Ru G) with v_i = v_r - (OUT - VCM)/a0, solved for OUT.

  function automatic real settled(input int code, input int tos, input int tmsb);
    real sum, residual, noise_gain;
    if (!loaded) read_parameters();
    if (code < 0 || code >= CODES) $fatal(1, "divladder: code %0d outside 0..%0d", code, CODES - 1);
    if (tos < 0 || tos >= TOS_CODES) $fatal(1, "divladder: TOS %0d outside 0..%0d", tos, TOS_CODES - 1);
    if (tmsb < 0 || tmsb >= TMSB_CODES) $fatal(1, "divladder: TMSB %0d outside 0..%0d", tmsb, TMSB_CODES - 1);

    sum = 0.0;
    for (int k = 0; k < BITS; k++)
      if (code >> k & 1) sum += weight[k];
    if (code >> (BITS - 1) & 1) sum += tmsb_v[tmsb];
    residual = offset_v + tos_v[tos];
    noise_gain = 1.0 + ru_ohm * conductance[code];
    return vcm + (residual * noise_gain - sum) / (1.0 + noise_gain / a0);
  endfunction

  // OUTPUT DYNAMICS
  // The waveform is target - lag_fast - lag_slow + glitch_v. A new target splits
  // the whole remaining step afresh into share1 on tau1 and the rest on tau2. A
  // share1 above 1 puts the parts in opposite signs, which gives an overshoot.
  // A code step dv leaves an area of -(lag + lag_per_v |dv|) dv, with the lags of
  // its direction: the macro settles rising and falling code steps differently,
  // and large steps more slowly than small ones. What the delay and the two lags
  // do not leave of that area is added like an impulse. While the linear rate
  // of the two lags exceeds the slew rate, both shrink together at the slew rate.
  // Every bit that switches adds its make or break impulse as a one-sided
  // exponential of tau1.
  //
  // OUT is the mean of this waveform over the last 0.2 ns step rather than its
  // value, so that an area read from the staircase (a glitch impulse) is exact.
  // This delays OUT by half a step.

  real target, lag_fast, lag_slow, glitch_v;
  real cached_dt = -1.0;
  real decay_fast, decay_slow;                   // over cached_dt
  real now_ns;
  real mean_from_ns;                             // start of the current step
  real integral;                                 // of the waveform since mean_from_ns, V s
  int  code_q;                                   // register
  int  tos_q, tmsb_q;
  bit  started = 0;
  real pending_ns [$];
  int  pending_code [$];

  function automatic real magnitude(input real x);
    return x < 0 ? -x : x;
  endfunction

  function automatic void advance(input real to_ns);
    real dt, remaining, rate, boundary, slew_time, scale, glitch_start, fast, slow;
    if (to_ns <= now_ns) return;
    dt = (to_ns - now_ns) * 1e-9;
    now_ns = to_ns;
    if (dt != cached_dt) begin
      cached_dt = dt;
      decay_fast = $exp(-dt / tau1_s);
      decay_slow = $exp(-dt / tau2_s);
    end
    fast = decay_fast;
    slow = decay_slow;
    integral += target * dt;

    glitch_start = glitch_v;
    glitch_v *= decay_fast;
    integral += tau1_s * (glitch_start - glitch_v);

    // slewing
    remaining = lag_fast + lag_slow;
    rate = lag_fast / tau1_s + lag_slow / tau2_s;
    if (rate > slew_v_per_s || rate < -slew_v_per_s) begin
      boundary = remaining * slew_v_per_s / magnitude(rate);
      slew_time = (magnitude(remaining) - magnitude(boundary)) / slew_v_per_s;
      if (dt < slew_time) begin
        scale = 1.0 - slew_v_per_s * dt / magnitude(remaining);
        integral -= remaining * (1.0 + scale) / 2 * dt;
        lag_fast *= scale;
        lag_slow *= scale;
        return;
      end
      integral -= (remaining + boundary) / 2 * slew_time;
      scale = boundary / remaining;
      lag_fast *= scale;
      lag_slow *= scale;
      dt -= slew_time;
      fast = $exp(-dt / tau1_s);
      slow = $exp(-dt / tau2_s);
    end

    // two time constants
    integral -= tau1_s * lag_fast * (1.0 - fast) + tau2_s * lag_slow * (1.0 - slow);
    lag_fast *= fast;
    lag_slow *= slow;
  endfunction

  function automatic void retarget(input real value);
    real remaining;
    remaining = value - (target - lag_fast - lag_slow);
    target = value;
    lag_fast = share1 * remaining;
    lag_slow = remaining - lag_fast;
  endfunction

  function automatic void apply_code(input int code);
    real value, step, lag;
    if (code == code_q) return;
    for (int k = 0; k < BITS; k++) begin
      if ((code >> k & 1) && !(code_q >> k & 1)) glitch_v += glitch_make[k] / tau1_s;
      if (!(code >> k & 1) && (code_q >> k & 1)) glitch_v += glitch_break[k] / tau1_s;
    end
    value = settled(code, tos_q, tmsb_q);
    step = value - target;
    if (code > code_q) lag = lag_up_s + lag_up_s_per_v * magnitude(step);
    else lag = lag_down_s + lag_down_s_per_v * magnitude(step);
    glitch_v -= (lag - delay_s - shape_s) * step / tau1_s;
    code_q = code;
    retarget(value);
  endfunction

  // the register powers up at code 0, settled with the trims first seen
  function automatic void start();
    tos_q = TOS;
    tmsb_q = TMSB;
    code_q = 0;
    target = settled(0, tos_q, tmsb_q);
    lag_fast = 0.0;
    lag_slow = 0.0;
    glitch_v = 0.0;
    now_ns = $realtime;
    mean_from_ns = now_ns;
    integral = 0.0;
    started = 1;
    OUT = target;
  endfunction

  function automatic void update(input real to_ns);
    while (pending_ns.size() > 0 && pending_ns[0] <= to_ns) begin
      advance(pending_ns[0]);
      apply_code(pending_code[0]);
      void'(pending_ns.pop_front());
      void'(pending_code.pop_front());
    end
    advance(to_ns);
    if (to_ns > mean_from_ns) begin
      OUT = integral / ((to_ns - mean_from_ns) * 1e-9);
      mean_from_ns = to_ns;
      integral = 0.0;
    end
  endfunction

  // CLOCK, TRIM PINS AND STEPPING

  // Icarus 13 misreads $isunknown on a concatenation, so each pin is tested alone
  function automatic bit trims_unknown();
    return $isunknown(TOS) || $isunknown(TMSB);
  endfunction

  initial begin
    read_parameters();
    if (!started) OUT = vcm;
    forever begin
      #(STEP_NS);
      if (!started && !trims_unknown()) start();
      if (started) update($realtime);
    end
  end

  always @(posedge CLK) begin
    if ($isunknown(D)) $fatal(1, "divladder: D unknown at the clock edge, time %t", $realtime);
    if (!started) begin
      if (trims_unknown()) $fatal(1, "divladder: TOS or TMSB unknown at the clock edge, time %t", $realtime);
      start();
    end
    pending_ns.push_back($realtime + delay_s * 1e9);
    pending_code.push_back(D);
  end

  // trims are static pins, so they act at once, without the register or the delay
  always @(TOS or TMSB) begin
    if (trims_unknown()) begin
      if (started) $fatal(1, "divladder: TOS or TMSB went unknown, time %t", $realtime);
    end else if (!started) begin
      start();
    end else begin
      update($realtime);
      tos_q = TOS;
      tmsb_q = TMSB;
      retarget(settled(code_q, tos_q, tmsb_q));
    end
  end

endmodule
