`timescale 1ns/1ps

// One input and one output vector, because the simulator bridge maps ports by
// position. In the d_cosim instance the leftmost node of a vector is its
// most significant bit, so the nodes are listed as [ecg cmp ready en clk] and
// [done strobe reset code4 code3 code2 code1 code0].
module sar_cosim (
  input  logic [4:0] din,
  output logic [7:0] dout
);

  // power-on
  // The bridge sets every input to zero before the flops are waiting, so a
  // low en or ready gives no edge. Both are held high for the first
  // picosecond, so that whichever is low resets the SAR then.
  logic power_on = 1'b1;
  logic en;
  logic ready;

  initial #0.001 power_on = 1'b0;

  assign en    = power_on | din[1];
  assign ready = power_on | din[2];

  sar_cal sar (
    .clk    (din[0]),
    .en     (en),
    .ecg    (din[4]),
    .ready  (ready),
    .cmp    (din[3]),
    .code   (dout[4:0]),
    .reset  (dout[5]),
    .strobe (dout[6]),
    .done   (dout[7])
  );

endmodule
