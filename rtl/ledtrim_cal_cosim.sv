// Calibration logic for d_cosim
//
// d_cosim takes one input and one output vector, bit 0 first.
//
// | vector | bit | signal   |
// |--------|-----|----------|
// | din    | 0   | clk      |
// | din    | 1   | rstn     |
// | din    | 2   | cmp      |
// | dout   | 0   | cal      |
// | dout   | 1   | pre      |
// | dout   | 2   | pump     |
// | dout   | 3   | strobe   |
// | dout   | 4   | pfd_en   |
// | dout   | 8:5 | trim 3:0 |
// | dout   | 9   | done     |

`timescale 1ns / 1ps

module ledtrim_cal_cosim (
    input  logic [2:0] din,
    output logic [9:0] dout
);

  ledtrim_cal calibration (
      .clk   (din[0]),
      .rstn  (din[1]),
      .cmp   (din[2]),
      .cal   (dout[0]),
      .pre   (dout[1]),
      .pump  (dout[2]),
      .strobe(dout[3]),
      .pfd_en(dout[4]),
      .trim  (dout[8:5]),
      .done  (dout[9])
  );

endmodule
