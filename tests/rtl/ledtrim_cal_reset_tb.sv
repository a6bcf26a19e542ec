// Calibration logic outputs through reset

`timescale 1ns / 1ps

module ledtrim_cal_reset_tb;

  localparam real PERIOD = 200.0;
  localparam int OUTPUTS = 11;

  logic                 clk = 1'b0;
  logic                 rstn;
  logic                 cmp;
  logic                 cal, pre, pump, strobe, pfd_en, done;
  logic [3:0]           trim;
  logic [OUTPUTS - 1:0] outputs;
  logic [OUTPUTS - 1:0] seen_unknown = '0;
  bit                   watching = 1'b0;
  int                   checks = 0;
  int                   unknown = 0;
  int                   seed = 5;

  ledtrim_cal dut (.clk, .rstn, .cmp, .cal, .pre, .pump, .strobe, .pfd_en, .trim, .done);

  assign outputs = {cal, pre, pump, strobe, pfd_en, trim, done};

  always #(PERIOD / 2) clk = ~clk;

  // Answer each strobe with a random bit, so that CMP stays X up to the first one
  always @(posedge strobe) cmp <= #5 $urandom(seed) % 2;

  // Test bit by bit, because $isunknown of a concatenation reads 1 in Icarus
  task automatic sample(input string when);
    checks++;
    for (int index = 0; index < OUTPUTS; index++) begin
      if (outputs[index] === 1'bx || outputs[index] === 1'bz) begin
        if (!seen_unknown[index]) $display("  FAIL at %0t: output bit %0d is %b %s", $time, index, outputs[index], when);
        seen_unknown[index] = 1'b1;
      end
    end
  endtask

  // Sample 1 ns after every REF edge
  always @(clk) if (watching) #1 sample(rstn ? "running" : "in reset");

  initial begin
    $timeformat(-9, 1, " ns", 12);

    $display("reset from power-up");
    rstn = 1'b0;
    #1;
    watching = 1'b1;
    sample("after reset is asserted");
    repeat (10) @(posedge clk);

    $display("release and 80 REF cycles");
    #37;
    rstn = 1'b1;
    repeat (80) @(posedge clk);

    $display("reset during a search");
    rstn = 1'b0;
    repeat (4) @(posedge clk);
    #61;
    rstn = 1'b1;
    repeat (14) @(posedge clk);
    #53;
    rstn = 1'b0;
    #1;
    sample("after reset during the search");
    repeat (6) @(posedge clk);
    #120;
    rstn = 1'b1;
    repeat (50) @(posedge clk);
    #2;

    for (int index = 0; index < OUTPUTS; index++) unknown += seen_unknown[index];
    $display("result checks=%0d unknown_outputs=%0d", checks, unknown);
    $finish;
  end

endmodule
