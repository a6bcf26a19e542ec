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

  // Sample at the end of each REF high phase, since PRE falls on the edge that starts the first pulse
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
    counting = 1'b1;
    rstn = 1'b1;

    repeat (MAX_CYCLES + 4) begin
      @(posedge clk);
      if (done) break;
    end
    #1;
    counting = 1'b0;

    check(done, "DONE within 64 cycles");
    check(cycles <= PLAN_CYCLES, $sformatf("search in %0d cycles, plan %0d", cycles, PLAN_CYCLES));
    check(trim == expected, $sformatf("offset %0.2f LSB gives code %0d, expected %0d", offset, trim, expected));

    // Check the state held after the search
    repeat (4) @(negedge clk);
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
