// Top bench divider stimulus
`timescale 1ps/1ps

// The bench offers DIV at four fixed phases (aligned, 2 ns late, 2 ns early,
// 10 ns late) and this module picks one for the next cycle at a quiet instant
// of each cycle, 150 ns after REF rises. It has no delays of its own, because
// the Icarus shim of d_cosim can't step back in time after ngspice rejects a step.
// din  = {near, close, done, quiet}, close and near once the settled VCTRL is 120 mV and 5 mV below VDD/2
// dout = {finished, mark[1:0], select[3:0]}, select = {late, early, leading, aligned},
// mark 1 while leading by 2 ns, 2 while 2 ns early, 3 while locked
module top_stimulus (
  input  [3:0] din,
  output [6:0] dout
);
  localparam integer SETTLE_CYCLES = 6;
  localparam integer MEASURE_CYCLES = 8;
  localparam integer LOCKED_CYCLES = 12;

  localparam integer CALIBRATING = 0;
  localparam integer CHARGING = 1;
  localparam integer APPROACHING = 2;
  localparam integer SETTLING = 3;
  localparam integer LEADING = 4;
  localparam integer LAGGING = 5;
  localparam integer LOCKED = 6;
  localparam integer FINISHED = 7;

  wire quiet = din[0];
  wire done = din[1];
  wire close = din[2];
  wire near = din[3];

  integer state = CALIBRATING;
  integer count = 0;
  reg [3:0] select = 4'b0001;
  reg [1:0] mark = 2'd0;

  assign dout = {state == FINISHED, mark, select};

  // Step once a cycle
  always @(posedge quiet) begin
    case (state)
      CALIBRATING: if (done) state = CHARGING;
      CHARGING: if (close) state = APPROACHING;
      APPROACHING: if (near) begin
        state = SETTLING;
        count = 0;
      end
      SETTLING: begin
        count = count + 1;
        if (count == SETTLE_CYCLES) begin
          state = LEADING;
          count = 0;
        end
      end
      LEADING: begin
        count = count + 1;
        if (count == MEASURE_CYCLES) begin
          state = LAGGING;
          count = 0;
        end
      end
      LAGGING: begin
        count = count + 1;
        if (count == MEASURE_CYCLES) begin
          state = LOCKED;
          count = 0;
        end
      end
      LOCKED: begin
        count = count + 1;
        if (count == LOCKED_CYCLES) state = FINISHED;
      end
      default: ;
    endcase

    // Hold DIV low while charging, so UP stays on, then approach 10 ns late
    case (state)
      CHARGING: select = 4'b0000;
      APPROACHING: select = 4'b1000;
      LEADING: select = 4'b0010;
      LAGGING: select = 4'b0100;
      default: select = 4'b0001;
    endcase
    mark = state == LEADING ? 2'd1 : state == LAGGING ? 2'd2 : state == LOCKED ? 2'd3 : 2'd0;
  end
endmodule
