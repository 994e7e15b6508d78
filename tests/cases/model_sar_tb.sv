// sar_cal wired straight to the front-end model from time 0, for the model's power-up tests.
`timescale 1ps/1fs

module model_sar_tb #(
  parameter int STEP_PS     = 100,
  parameter int RESET       = 0,          // 0: rst_n driven low at time 0, 1: low from its declaration
  parameter int KNOWN_BY_PS = 1_000_000
);

  localparam int HALF_PS    = 10_000;     // 50 MHz
  localparam int RELEASE_PS = 33_000;
  localparam int LAST_PS    = 2_000_000;  // swap search done near 1.05 us

  logic       clk = 1'b0;
  logic       rst_n = RESET == 1 ? 1'b0 : 1'bx;
  logic       cmp;
  logic [5:0] trim;
  logic       cmp_en;
  logic       swap;
  logic       done;
  real        iin = 0.0;
  real        vout;

  sar_cal sar (.clk(clk), .rst_n(rst_n), .cmp(cmp), .cal_swap(1'b1), .trim(trim), .cmp_en(cmp_en),
               .swap(swap), .done(done));

  grunion_rx_model #(.STEP_PS(STEP_PS), .KNOWN_BY_PS(KNOWN_BY_PS)) dut (
    .iin(iin), .clk(clk), .cmp_en(cmp_en), .swap(swap), .trim(trim), .vout(vout), .cmp(cmp));

  // CLOCK AND RESET
  // With RESET = 1 rst_n never has an edge, so sar_cal's outputs stay unknown until its first
  // falling clock edge. +stopped_clock keeps them unknown for good.
  initial begin
    if (RESET == 0) rst_n = 1'b0;
    if (!$test$plusargs("stopped_clock")) forever #HALF_PS clk = ~clk;
  end

  initial #RELEASE_PS rst_n = 1'b1;

  initial begin
    wait (dut.running);
    $display("start_ps = %0d", $time);
  end

  // LATE UNKNOWN
  initial begin
    int at;
    if ($value$plusargs("unknown_at=%d", at)) begin
      #(at);
      force sar.trim[2] = 1'bx;
    end
  end

  // RESULT
  initial begin
    longint done_at;
    fork
      wait (done === 1'b1);
      #(LAST_PS);
    join_any
    if (done !== 1'b1) $fatal(1, "model_sar_tb: calibration not done at %0d ps", LAST_PS);
    done_at = $time;
    #100_000;
    $display("done_ps = %0d", done_at);
    $display("code = %0d", trim);
    $display("vout_mv = %.4f", vout * 1e3);
    $finish;
  end

endmodule
