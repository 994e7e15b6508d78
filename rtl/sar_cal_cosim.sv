// Packs sar_cal into one input and one output vector for the ngspice d_cosim bridge.
`timescale 1ns/1ps
module sar_cal_cosim (
  input  logic [3:0] din,   // {rst_n, clk, cmp, cal_swap}
  output logic [8:0] dout   // {done, swap, cmp_en, trim[5:0]}
);

  sar_cal sar (
    .clk      (din[2]),
    .rst_n    (din[3]),
    .cmp      (din[1]),
    .cal_swap (din[0]),
    .trim     (dout[5:0]),
    .cmp_en   (dout[6]),
    .swap     (dout[7]),
    .done     (dout[8])
  );

endmodule
