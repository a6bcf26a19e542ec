// Calibration logic against the pump model

`timescale 1ns / 1ps

module ledtrim_cal_model_tb;

  localparam real PERIOD = 200.0;
  localparam real VDD = 1.8;
  localparam real VHALF = VDD / 2.0;
  localparam real CCAL = 2e-12;
  localparam real COMPARATOR_OFFSET = 0.5e-3;
  localparam real DECISION_DELAY = 5.0;
  localparam int MAX_CYCLES = 64;
  localparam int HOLD_CYCLES = 100;
  localparam int BITS = 4;
  localparam int PULSES = 4;

  logic       clk = 1'b0;
  logic       div_clk = 1'b0;
  logic       rstn;
  logic       cmp;
  logic       cal, pre, pump, strobe, pfd_en, done;
  logic [3:0] trim;
  logic       up, dn;
  real        charge;
  int         cycles;

  real        vcal = VHALF;
  real        vref = VHALF;
  bit         toggling = 1'b0;
  bit         searching = 1'b0;

  real        offset_lsb = 0.0;
  real        release_ns = 37.0;
  int         interrupt_cycles = 10;
  int         expected;
  int         checks = 0;
  int         failures = 0;
  int         ref_cycles = 0;
  int         first_cycles = 0;
  int         pre_falls = 0;
  int         strobes = 0;
  int         pulses_at_pre = 0;
  int         pulses_at_release = 0;

  ledtrim_cal dut (.clk, .rstn, .cmp, .cal, .pre, .pump, .strobe, .pfd_en, .trim, .done);

  ledtrim_pump #(.PARAMETERS("pump.par")) charge_pump (
      .ref_clk(clk), .div_clk, .pfd_en, .pump, .cal, .trim, .offset(2'b00), .vout(vcal), .up, .dn, .charge, .cycles
  );

  always #(PERIOD / 2) clk = ~clk;

  // Lag DIV by 1 ns so that the locked PFD has cycles to run after DONE
  always @(clk) div_clk <= #1 clk;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("  FAIL at %0t: %s", $time, what);
    end
  endtask

  function automatic int nearest_code(input real offset);
    int code = $rtoi(offset + 0.5 + 16.0) - 16;
    if (code < 0) code = 0;
    if (code > 15) code = 15;
    return code;
  endfunction

  function automatic real clip(input real volts);
    if (volts < 0.0) return 0.0;
    if (volts > VDD) return VDD;
    return volts;
  endfunction

  // Hold Ccal at VHALF while PRE is high
  always @(pre) if (pre !== 1'b0) vcal = VHALF;

  // Add each finished pump cycle to Ccal while S2 is closed and S3 open
  always @(cycles) if (cal && !pre) vcal = clip(vcal + charge / CCAL);

  // Decide on the rising STROBE edge and answer after the latch delay
  always @(posedge strobe) cmp <= #(DECISION_DELAY) (vcal - vref > COMPARATOR_OFFSET);

  // Toggle CMP off the REF grid while the code is held
  always #37 if (toggling) cmp = !cmp;

  // Count REF cycles from the reset release to DONE
  always @(posedge clk) if (searching && !done) ref_cycles++;

  // Check the forced pulses of every bit
  always @(negedge pre) begin
    pulses_at_pre = cycles;
    if (searching) pre_falls++;
  end

  always @(posedge strobe) begin
    if (searching) strobes++;
    check(cycles - pulses_at_pre == PULSES, $sformatf("%0d forced pulses before the strobe, got %0d", PULSES,
                                                      cycles - pulses_at_pre));
  end

  task automatic release_reset();
    @(posedge clk);
    #(release_ns);
    ref_cycles = 0;
    pre_falls = 0;
    strobes = 0;
    pulses_at_release = cycles;
    searching = 1'b1;
    rstn = 1'b1;
  endtask

  task automatic check_reset_state(input string when);
    check(cal && pre && !pump && !strobe && !pfd_en && !done && trim == 4'd0,
          $sformatf("reset state %s: cal %b pre %b pump %b strobe %b pfd_en %b done %b trim %b", when, cal, pre,
                    pump, strobe, pfd_en, done, trim));
  endtask

  // Wait for DONE and check the code and the search
  task automatic finish_search(input string label);
    repeat (MAX_CYCLES + 4) begin
      @(posedge clk);
      #1;
      if (done) break;
    end
    searching = 1'b0;

    check(done, $sformatf("%s: DONE within %0d REF cycles", label, MAX_CYCLES));
    check(ref_cycles <= MAX_CYCLES, $sformatf("%s: search in %0d REF cycles", label, ref_cycles));
    check(trim == expected, $sformatf("%s: offset %0.3f LSB gives code %0d, expected %0d", label, offset_lsb, trim,
                                      expected));
    check(pre_falls == BITS && strobes == BITS, $sformatf("%s: %0d precharges and %0d strobes, expected %0d",
                                                          label, pre_falls, strobes, BITS));
    check(cycles - pulses_at_release == BITS * PULSES, $sformatf("%s: %0d forced pulses, expected %0d", label,
                                                                 cycles - pulses_at_release, BITS * PULSES));
    check(!cal && pre && pfd_en && !pump && !strobe, $sformatf("%s: state after DONE", label));
  endtask

  // Check that the code and the mode hold while CMP toggles
  task automatic hold(input string label);
    logic [3:0] code = trim;
    int         moved = 0;
    string      first = "";
    toggling = 1'b1;
    repeat (2 * HOLD_CYCLES) begin
      @(clk);
      #1;
      if (!(trim == code && done && !cal && pre && pfd_en && !pump && !strobe)) begin
        if (moved == 0)
          first = $sformatf(" first at %0t: trim %0d done %b cal %b pre %b pfd_en %b pump %b strobe %b", $time, trim,
                            done, cal, pre, pfd_en, pump, strobe);
        moved++;
      end
    end
    toggling = 1'b0;
    check(moved == 0, $sformatf("%s: state moved at %0d of %0d REF edges after DONE,%s", label, moved,
                                2 * HOLD_CYCLES, first));
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 12);
    void'($value$plusargs("offset=%f", offset_lsb));
    void'($value$plusargs("release=%f", release_ns));
    void'($value$plusargs("interrupt=%d", interrupt_cycles));
    expected = nearest_code(offset_lsb);
    $display("offset %0.3f LSB, release %0.1f ns after REF rises, reset again after %0d cycles", offset_lsb,
             release_ns, interrupt_cycles);

    // Drive the reset from X so that its falling edge reaches every register
    rstn = 1'b0;
    #(3 * PERIOD);
    check_reset_state("at start");

    $display("search from reset");
    release_reset();
    finish_search("first search");
    first_cycles = ref_cycles;

    $display("code held with CMP toggling");
    hold("first search");

    $display("reset during a search");
    rstn = 1'b0;
    #(2 * PERIOD);
    release_reset();
    repeat (interrupt_cycles) @(posedge clk);
    #(release_ns / 2.0);
    rstn = 1'b0;
    searching = 1'b0;
    #1;
    check_reset_state("after reset during the search");
    #(2 * PERIOD);
    check_reset_state("held in reset");
    release_reset();
    finish_search("restarted search");
    check(ref_cycles == first_cycles, $sformatf("restarted search in %0d REF cycles, first in %0d", ref_cycles,
                                                first_cycles));
    hold("restarted search");

    $display("result checks=%0d failures=%0d", checks, failures);
    $finish;
  end

  // Stop a run that hangs
  initial begin
    #(2000 * PERIOD);
    $fatal(1, "ledtrim_cal_model_tb: timeout");
  end

endmodule
