// Packs sar_cal into one input and one output vector for the ngspice d_cosim bridge.
`timescale 1ns/1ps
module sar_cal_cosim (
  input  logic [2:0] din,   // {rst_n, clk, cmp}
  output logic [7:0] dout   // {done, cmp_en, trim[5:0]}
);

  sar_cal sar (
    .clk    (din[1]),
    .rst_n  (din[2]),
    .cmp    (din[0]),
    .trim   (dout[5:0]),
    .cmp_en (dout[6]),
    .done   (dout[7])
  );

endmodule
