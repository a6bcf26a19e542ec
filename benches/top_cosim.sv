// Top bench logic host
`timescale 1ps/1ps

// One Icarus simulation carries both the calibration logic and the divider
// stimulus, because libvvp can run only one simulation in an ngspice process.
// din  = {near, close, quiet, cmp, rstn, ref}
// dout = {done, trim[3:0], pfd_en, strobe, pump, pre, cal, finished, mark[1:0], select[3:0]}
module top_cosim (
  input  [5:0]  din,
  output [16:0] dout
);
  wire       cal, pre, pump, strobe, pfd_en, done;
  wire [3:0] trim;
  wire [6:0] stimulus;

  ledtrim_cal calibration (
    .clk(din[0]), .rstn(din[1]), .cmp(din[2]),
    .cal(cal), .pre(pre), .pump(pump), .strobe(strobe), .pfd_en(pfd_en), .trim(trim), .done(done)
  );

  top_stimulus divider (.din({din[5], din[4], done, din[3]}), .dout(stimulus));

  assign dout = {done, trim, pfd_en, strobe, pump, pre, cal, stimulus};
endmodule
