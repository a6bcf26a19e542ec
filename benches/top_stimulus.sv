// Top bench divider stimulus
`timescale 1ps/1ps

// din  = {near, close, done, ref}, close and near once the settled VCTRL is 120 mV and 5 mV below VDD/2
// dout = {finished, mark[1:0], div}, mark 1 while at +2 ns, 2 while at -2 ns, 3 while locked
module top_stimulus (
  input  [3:0] din,
  output [3:0] dout
);
  localparam integer PERIOD = 200000;
  localparam integer HIGH = 100000;
  localparam integer STEP = 2000;
  localparam integer LATE = 10000;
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

  wire ref_clock = din[0];
  wire done = din[1];
  wire close = din[2];
  wire near = din[3];

  reg div = 1'b0;
  reg [1:0] mark = 2'd0;
  integer state = CALIBRATING;
  integer count = 0;
  integer phase = 0;
  reg fire = 1'b0;

  assign dout = {state == FINISHED, mark, div};

  // Choose the next cycle's DIV edge at each REF edge
  always @(posedge ref_clock) begin
    fire = 1'b1;
    phase = 0;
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

    // Hold DIV low while charging, so UP stays on, then approach in 10 ns steps
    if (state == CHARGING) fire = 1'b0;
    if (state == APPROACHING) phase = LATE;
    if (state == LEADING) phase = STEP;
    if (state == LAGGING) phase = -STEP;

    mark = state == LEADING ? 2'd1 : state == LAGGING ? 2'd2 : state == LOCKED ? 2'd3 : 2'd0;
    if (fire) fork
      begin
        #(PERIOD + phase) div = 1'b1;
        #(HIGH) div = 1'b0;
      end
    join_none
  end
endmodule
