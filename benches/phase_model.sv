// Phase sweep of the pump model

`timescale 1ns / 1fs

module phase_model;

  localparam real PERIOD = 200.0;

  logic       ref_clk = 1'b0;
  logic       div_clk = 1'b0;
  logic [3:0] trim;
  logic       up, dn;
  real        vout;
  real        charge;
  int         cycles;
  string      schedule, charges;
  real        phases[$];
  int         fd, out, count, code;
  real        value;

  ledtrim_pump pump (
      .ref_clk, .div_clk, .pfd_en(1'b1), .pump(1'b0), .cal(1'b0), .trim, .offset(2'b00), .vout, .up, .dn, .charge,
      .cycles
  );

  // Write each finished cycle's charge
  always @(cycles) if (cycles > 0) $fdisplay(out, "%0d %.9e", cycles, charge);

  initial begin
    if (!$value$plusargs("schedule=%s", schedule) || !$value$plusargs("charges=%s", charges))
      $fatal(1, "phase_model: +schedule= and +charges= are needed");

    // Read the output voltage, the code and the phase errors in seconds
    fd = $fopen(schedule, "r");
    if (fd == 0) $fatal(1, "phase_model: cannot open %s", schedule);
    count = $fscanf(fd, "%f %d", vout, code);
    if (count != 2) $fatal(1, "phase_model: %s lacks its output voltage and code", schedule);
    while ($fscanf(fd, "%f", value) == 1) phases.push_back(value);
    $fclose(fd);
    if (phases.size() == 0) $fatal(1, "phase_model: %s holds no phase errors", schedule);
    trim = code[3:0];
    out = $fopen(charges, "w");

    // Drive REF and DIV; a positive error has REF leading
    fork
      foreach (phases[k]) begin
        #(PERIOD / 2 + k * PERIOD - $realtime) ref_clk = 1'b1;
        #(PERIOD / 2) ref_clk = 1'b0;
      end
      foreach (phases[k]) begin
        #(PERIOD / 2 + k * PERIOD + phases[k] * 1e9 - $realtime) div_clk = 1'b1;
        #(PERIOD / 2) div_clk = 1'b0;
      end
    join
    #(PERIOD);
    $fclose(out);
    $finish;
  end

endmodule
