// Fractional-N loop around the pump model

`timescale 1ns / 1fs

module ledtrim_loop;

  localparam real F_REF = 5.0e6;
  localparam real PERIOD_NS = 200.0;
  localparam real PERIOD = PERIOD_NS * 1e-9;
  localparam real KVCO = 100.0e6;
  localparam real BAND_LOW = 2.40e9;
  localparam real BAND_STEP = 20.0e6;
  localparam int  BANDS = 6;
  localparam int  FRACTION_BITS = 20;
  localparam longint MODULUS = 64'd1 << FRACTION_BITS;
  localparam real TWO_PI = 6.283185307179586;

  // The pump model reads its default file, so every run has its own folder
  localparam string PUMP_FILE = "pump.par";

  // Settings
  string  output_file, variant;
  int     n_int, fraction, total_cycles, settle_cycles, offset_setting;
  real    r1, c1, c2, vdd, band_shift;

  // Pump and clocks
  logic       ref_clk = 1'b0;
  logic       div_clk = 1'b0;
  logic [3:0] trim = 4'd0;
  logic [1:0] offset_code = 2'd0;
  logic       up, dn;
  real        vout;
  real        charge;
  int         cycles;

  ledtrim_pump pump (
      .ref_clk, .div_clk, .pfd_en(1'b1), .pump(1'b0), .cal(1'b0), .trim, .offset(offset_code), .vout, .up, .dn,
      .charge, .cycles
  );

  // Filter and VCO state at t_state: V(C1), V(VCTRL) and the excess phase in VCO cycles
  real t_state = 0.0, v1, v2, excess = 0.0;
  real tau, f_target, f_band, gain;

  // Divider state: target count minus f_target times the REF edge, in units of 2^-20 cycles
  longint lead = 0;
  longint acc1 = 1, acc2 = 0, acc3 = 0;
  int     c2_last = 0, c3_last = 0, c3_before = 0;
  localparam int PENDING = 8;
  real    div_times[PENDING];
  int     div_cycles[PENDING];
  int     fd_out;

  function automatic real now();
    return $realtime * 1e-9;
  endfunction

  // V(C1), V(VCTRL) and excess phase s after t_state with no charge in between
  // Static functions, because automatic ones cost Icarus an allocation a call.
  real common, decay;

  function void relax(input real s);
    common = (c1 * v1 + c2 * v2) / (c1 + c2);
    decay = $exp(-s / tau);
  endfunction

  function real vctrl_relaxed();
    return common + (v2 - common) * decay;
  endfunction

  function real excess_relaxed(input real s);
    return excess + (f_band - f_target + KVCO * (common - vdd / 2.0)) * s + KVCO * (v2 - common) * tau * (1.0 - decay);
  endfunction

  task advance(input real t);
    if (t < t_state) $fatal(1, "ledtrim_loop: time runs back from %g to %g s", t_state, t);
    relax(t - t_state);
    excess = excess_relaxed(t - t_state);
    v1 = common + (v1 - common) * decay;
    v2 = vctrl_relaxed();
    t_state = t;
  endtask

  // MASH 1-1-1, one step per division
  function int mash_step();
    int c1_now, c2_now, c3_now, output_step;
    acc1 = acc1 + fraction;
    c1_now = int'(acc1 >> FRACTION_BITS);
    acc1 = acc1 % MODULUS;
    acc2 = acc2 + acc1;
    c2_now = int'(acc2 >> FRACTION_BITS);
    acc2 = acc2 % MODULUS;
    acc3 = acc3 + acc2;
    c3_now = int'(acc3 >> FRACTION_BITS);
    acc3 = acc3 % MODULUS;
    output_step = c1_now + (c2_now - c2_last) + (c3_now - 2 * c3_last + c3_before);
    c2_last = c2_now;
    c3_before = c3_last;
    c3_last = c3_now;
    return output_step;
  endfunction

  // Offset u of the DIV edge from REF edge k, where the VCO phase reaches the divider count
  // Newton on g(u) = x(kT + u) + f_target u - lead, whose slope is the VCO frequency.
  function real solve_edge(input int k, input real start);
    real u, s, error, slope;
    real target;
    int  step;
    target = $itor(lead) / $itor(MODULUS);
    u = start;
    for (step = 0; step < 50; step++) begin
      s = k * PERIOD + u - t_state;
      relax(s);
      error = excess_relaxed(s) + f_target * u - target;
      slope = f_band + KVCO * (vctrl_relaxed() - vdd / 2.0);
      if (slope <= 0.0) $fatal(1, "ledtrim_loop: VCO frequency %g Hz at cycle %0d", slope, k);
      u = u - error / slope;
      if (error / slope < 1e-17 && error / slope > -1e-17) return u;
    end
    $fatal(1, "ledtrim_loop: the DIV edge of cycle %0d does not converge", k);
    return u;
  endfunction

  // Parameter file lines that the loop needs
  task automatic read_pump(output int code, output real gain_up, output real gain_dn);
    int    fd, count;
    string line, key;
    real   value;
    code = -1;
    gain_up = 0.0;
    gain_dn = 0.0;
    fd = $fopen(PUMP_FILE, "r");
    if (fd == 0) $fatal(1, "ledtrim_loop: cannot open %s", PUMP_FILE);
    while ($fgets(line, fd)) begin
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      count = $sscanf(line, "%s %f", key, value);
      if (count != 2) continue;
      if (key == "code") code = int'(value);
      else if (key == "gain_up") gain_up = value;
      else if (key == "gain_dn") gain_dn = value;
    end
    $fclose(fd);
    if (code < 0 || code > 15 || gain_up <= 0.0 || gain_dn <= 0.0)
      $fatal(1, "ledtrim_loop: %s lacks its code or gains", PUMP_FILE);
  endtask

  // Charge of each finished cycle onto VCTRL
  // The ideal pump keeps the model's timing and replaces only the charge.
  always @(cycles) begin
    real delivered;
    if (cycles > 0) begin
      if (div_cycles[cycles % PENDING] != cycles) $fatal(1, "ledtrim_loop: cycle %0d finished before its DIV edge", cycles);
      if (variant == "ideal") delivered = gain * (div_times[cycles % PENDING] - cycles * PERIOD);
      else delivered = charge;
      advance(now());
      v2 = v2 + delivered / c2;
    end
  end

  // REF edges at k T
  initial begin
    for (int edge_index = 1; ; edge_index++) begin
      #(edge_index * PERIOD_NS - $realtime) ref_clk = 1'b1;
      #(PERIOD_NS / 2.0) ref_clk = 1'b0;
    end
  end

  initial begin
    int    code, band, k, modulus_step;
    real   gain_up, gain_dn, u, phase, vctrl, half;

    // Read the settings
    if (!$value$plusargs("out=%s", output_file)) output_file = "loop_phase.txt";
    if (!$value$plusargs("variant=%s", variant)) variant = "model";
    if (!$value$plusargs("n_int=%d", n_int)) n_int = 490;
    if (!$value$plusargs("fraction=%d", fraction)) fraction = 0;
    if (!$value$plusargs("cycles=%d", total_cycles)) total_cycles = 65536;
    if (!$value$plusargs("settle=%d", settle_cycles)) settle_cycles = 4096;
    if (!$value$plusargs("r1=%f", r1)) $fatal(1, "ledtrim_loop: +r1= is needed");
    if (!$value$plusargs("c1=%f", c1)) $fatal(1, "ledtrim_loop: +c1= is needed");
    if (!$value$plusargs("c2=%f", c2)) $fatal(1, "ledtrim_loop: +c2= is needed");
    if (!$value$plusargs("vdd=%f", vdd)) vdd = 1.8;
    if (!$value$plusargs("band_shift=%f", band_shift)) band_shift = 0.0;
    if (!$value$plusargs("offset=%d", offset_setting)) offset_setting = 0;
    if (variant != "model" && variant != "ideal") $fatal(1, "ledtrim_loop: unknown variant %s", variant);
    if (fraction < 0 || fraction >= MODULUS || r1 <= 0.0 || c1 <= 0.0 || c2 <= 0.0)
      $fatal(1, "ledtrim_loop: bad fraction or filter values");
    if (offset_setting < 0 || offset_setting > 3)
      $fatal(1, "ledtrim_loop: offset setting %0d is not 0 to 3", offset_setting);
    offset_code = offset_setting[1:0];

    // Set the trim code and the ideal pump's gain from the pump parameters
    read_pump(code, gain_up, gain_dn);
    trim = code[3:0];
    gain = (gain_up + gain_dn) / 2.0;

    // Pick the band nearest the target, then shift it by band_shift volts of VCTRL
    f_target = (n_int + $itor(fraction) / $itor(MODULUS)) * F_REF;
    band = $rtoi((f_target - BAND_LOW) / BAND_STEP + 0.5);
    if (band < 0) band = 0;
    if (band > BANDS - 1) band = BANDS - 1;
    f_band = BAND_LOW + band * BAND_STEP - KVCO * band_shift;
    half = vdd / 2.0;
    v1 = half;
    v2 = half;
    vout = half;
    tau = r1 * c1 * c2 / (c1 + c2);
    $display("ledtrim_loop: N %0d + %0d/2^20, band %0d, %s pump, offset setting %0d, VCTRL settles near %.4f V", n_int,
             fraction, band, variant, offset_setting, half + (f_target - f_band) / KVCO);

    u = 0.0;
    fd_out = $fopen(output_file, "w");
    if (fd_out == 0) $fatal(1, "ledtrim_loop: cannot write %s", output_file);
    $fdisplay(fd_out, "# phase_rad vctrl_v div_offset_s");

    // Step once per REF edge, half a period ahead of it
    for (k = 1; k <= settle_cycles + total_cycles; k++) begin
      #((k - 0.5) * PERIOD_NS - $realtime);
      if (cycles != k - 1) $fatal(1, "ledtrim_loop: cycle %0d has not finished half a period before REF edge %0d", k - 1, k);

      // Count the next division
      modulus_step = mash_step();
      lead = lead + longint'(modulus_step) * MODULUS - fraction;

      // Place the DIV edge, which must still lie ahead
      u = solve_edge(k, u);
      if (k * PERIOD + u <= now()) $fatal(1, "ledtrim_loop: DIV edge %0d falls %g s early", k, u);
      div_times[k % PENDING] = k * PERIOD + u;
      div_cycles[k % PENDING] = k;
      div_clk <= #((k * PERIOD + u - now()) * 1e9) 1'b1;
      div_clk <= #((k * PERIOD + u + PERIOD / 2.0 - now()) * 1e9) 1'b0;

      // Record the phase at the REF edge; no charge lands before it
      // The pump sees VCTRL at the REF edge for the whole cycle, where it moves by less than the ripple.
      relax(k * PERIOD - t_state);
      phase = TWO_PI * excess_relaxed(k * PERIOD - t_state);
      vctrl = vctrl_relaxed();
      vout = vctrl;
      if (k > settle_cycles) $fdisplay(fd_out, "%.12e %.9e %.9e", phase, vctrl, u);
    end

    #(PERIOD_NS);
    $fclose(fd_out);
    $finish;
  end

endmodule
