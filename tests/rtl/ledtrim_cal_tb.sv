// Calibration logic testbench

`timescale 1ns / 1ps

module ledtrim_cal_tb;

  localparam real PERIOD = 200.0;
  localparam real LSB_MV = 60.0;
  localparam int MAX_CYCLES = 64;
  localparam int PLAN_CYCLES = 27;

  logic       clk = 1'b0;
  logic       rstn;
  logic       cmp = 1'b0;
  logic       cal, pre, pump, strobe, pfd_en, done;
  logic [3:0] trim;

  real        offset_lsb = 0.0;
  real        vcal_mv = 0.0;
  int         passed = 0;
  int         failed = 0;
  int         pulses = 0;
  int         cycles = 0;
  bit         counting = 1'b0;
  realtime    last_fall = 0.0;
  realtime    last_rise = 0.0;
  realtime    pre_fell = 0.0;
  realtime    pre_rose = 0.0;
  realtime    pump_rose = 0.0;
  realtime    pfd_en_rose = 0.0;
  realtime    cal_fell = 0.0;
  realtime    done_edge = 0.0;
  int         pre_falls = 0;
  int         pre_rises = 0;
  bit         first_pulse = 1'b0;
  int         seed = 17;
  real        offset;

  ledtrim_cal dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("  FAIL at %0t: %s", $time, what);
    end
  endtask

  function automatic bit outputs_known();
    // Reduce with XOR, because $isunknown of a concatenation reads 1 in Icarus
    return (^{cal, pre, pump, strobe, pfd_en, trim, done}) !== 1'bx;
  endfunction

  function automatic int nearest_code(input real offset);
    int code = $rtoi(offset + 0.5 + 16.0) - 16;
    if (code < 0) code = 0;
    if (code > 15) code = 15;
    return code;
  endfunction

  // Model Ccal against Cref, with the half-LSB DN slice on during the forced pulses
  always @(negedge pre) vcal_mv = 0.0;

  // Sample at the end of each REF high phase
  always @(negedge clk) begin
    if (pump && !pre) begin
      vcal_mv = vcal_mv + (trim - offset_lsb - 0.5) * LSB_MV / 4.0;
      pulses++;
    end
  end

  // Model the comparator, which decides on the STROBE edge and holds
  always @(posedge strobe) #20 cmp = (vcal_mv > 0.0);

  // Count REF cycles from the reset release to DONE
  always @(posedge clk) if (counting && !done) cycles++;

  // Check the pulse count of every bit
  always @(posedge strobe) begin
    check(pulses == 4, $sformatf("4 forced pulses before the strobe, got %0d", pulses));
    pulses = 0;
  end

  always @(negedge pre) pulses = 0;

  always @(negedge clk) last_fall = $realtime;

  always @(posedge clk) last_rise = $realtime;

  // Check that PRE falls on the falling REF edge that raises PUMP, after at least half a cycle high
  always @(negedge pre) begin
    pre_fell = $realtime;
    if (counting) begin
      pre_falls++;
      first_pulse = 1'b1;
      check(clk == 1'b0 && $realtime - last_fall < 1.0, "PRE falls on a falling REF edge");
      check($realtime - pre_rose >= PERIOD / 2 - 0.001, $sformatf("precharge of %0.1f ns", $realtime - pre_rose));
    end
  end

  always @(posedge pump) pump_rose = $realtime;

  // Check that the first forced pulse of each bit starts half a cycle after PRE falls
  always @(posedge clk) begin
    if (counting && first_pulse) begin
      first_pulse = 1'b0;
      check(pump && !pre, "first forced pulse on the REF edge after PRE falls");
      check($realtime - pre_fell > PERIOD / 2 - 0.001 && $realtime - pre_fell < PERIOD / 2 + 0.001,
            $sformatf("PRE falls %0.3f ns before the first forced pulse", $realtime - pre_fell));
      check(pump_rose == pre_fell, "PUMP rises on the edge on which PRE falls");
    end
  end

  // Check that PRE rises only on a rising REF edge
  always @(posedge pre) begin
    pre_rose = $realtime;
    if (counting) begin
      pre_rises++;
      check(clk == 1'b1 && $realtime - last_rise < 1.0, "PRE rises on a rising REF edge");
    end
  end

  always @(posedge pfd_en) pfd_en_rose = $realtime;

  always @(negedge cal) cal_fell = $realtime;

  always @(posedge done) begin
    done_edge = $realtime;
    check(clk == 1'b1 && $realtime - last_rise < 1.0, "DONE rises on a rising REF edge");
  end

  // Check that no pulse is forced while the capacitors precharge or the comparator decides
  always @(negedge clk) if (counting && pump && (pre || strobe)) check(1'b0, "forced pulse outside cycles 2 to 5");

  // Check that PUMP moves only on the falling edge of REF
  always @(pump) begin
    if (rstn && $time > 0) check(clk == 1'b0 && $realtime - last_fall < 1.0, "PUMP changes on the falling REF edge");
  end

  // Check for unknown outputs on every edge after reset
  always @(posedge clk or negedge clk) begin
    if (!rstn || counting) begin
      if (!outputs_known()) begin
        failed++;
        $display("  FAIL at %0t: unknown output %b", $time, {cal, pre, pump, strobe, pfd_en, trim, done});
      end
    end
  end

  task automatic calibrate(input real offset, input real release_ns);
    int expected = nearest_code(offset);

    offset_lsb = offset;
    rstn = 1'b0;
    #(3 * PERIOD);
    check(outputs_known(), "outputs known in reset");
    check(cal && !pfd_en && !done && !pump && !strobe, "reset state");
    @(posedge clk);
    #(release_ns);
    cycles = 0;
    pre_falls = 0;
    pre_rises = 0;
    first_pulse = 1'b0;
    counting = 1'b1;
    rstn = 1'b1;

    repeat (MAX_CYCLES + 4) begin
      @(posedge clk);
      if (done) break;
    end

    // Keep watching PRE for four cycles after DONE
    repeat (4) @(negedge clk);
    #1;
    counting = 1'b0;

    check(done, "DONE within 64 cycles");
    check(cycles <= PLAN_CYCLES, $sformatf("search in %0d cycles, plan %0d", cycles, PLAN_CYCLES));
    check(trim == expected, $sformatf("offset %0.2f LSB gives code %0d, expected %0d", offset, trim, expected));
    check(cal_fell == done_edge && pre_rose == done_edge && pfd_en_rose == done_edge,
          "CAL, PRE and PFD_EN on the REF edge of DONE");
    check(pre_falls == 4 && pre_rises == 4, $sformatf("PRE fell %0d and rose %0d times, once a bit", pre_falls, pre_rises));

    // Check the state held after the search
    check(!cal && pre && pfd_en && done && !pump && !strobe, "held state after DONE");
    check(trim == expected, "code held after DONE");
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 12);

    // Drive the reset from X so that its falling edge reaches every register
    rstn = 1'b0;

    $display("reset and known answers");
    calibrate(8.4, 37.0);
    check(trim == 4'd8, "8.4 LSB gives 8");
    calibrate(8.6, 151.0);
    check(trim == 4'd9, "8.6 LSB gives 9");
    $display("  search took %0d REF cycles", cycles);

    $display("sweep of the offset over the trim range");
    for (int step = 0; step < 180; step++) begin
      offset = -1.0 + 0.1 * step + 0.03;
      calibrate(offset, $itor($urandom(seed) % 199) + 0.5);
    end

    $display("reset during a search");
    offset_lsb = 3.2;
    rstn = 1'b1;
    repeat (10) @(posedge clk);
    calibrate(12.2, 90.0);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "calibration logic failed");
    $finish;
  end

endmodule
