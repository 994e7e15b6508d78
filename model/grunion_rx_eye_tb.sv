// Chip-style run of the front-end model: swap calibration by sar_cal, then a PRBS7 eye at 500 Mb/s.
`timescale 1ps/1fs

module grunion_rx_eye_tb #(
  parameter int STEP_PS = 10
);

  localparam int  HALF_PS    = 10_000;     // 50 MHz calibration clock
  localparam int  RELEASE_PS = 33_000;     // 3 ns after a rising edge
  localparam int  START_PS   = 1_200_000;  // first bit edge, after done
  localparam int  BIT_PS     = 2_000;      // 500 Mb/s
  localparam int  EDGE_PS    = 100;
  localparam int  PERIODS    = 2;          // the first settles the pattern's memory
  localparam int  BITS       = 127 * PERIODS + 2;
  localparam real AMPLITUDE  = 40e-6;      // A, differential peak

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp;
  logic [5:0] trim;
  logic       cmp_en;
  logic       swap;
  logic       done;
  real        iin = 0.0;
  real        vout;

  sar_cal sar (.clk(clk), .rst_n(rst_n), .cmp(cmp), .cal_swap(1'b1), .trim(trim), .cmp_en(cmp_en),
               .swap(swap), .done(done));

  grunion_rx_model #(.STEP_PS(STEP_PS)) dut (
    .iin(iin), .clk(clk), .cmp_en(cmp_en), .swap(swap), .trim(trim), .vout(vout), .cmp(cmp));

  always #HALF_PS clk = ~clk;
  initial #RELEASE_PS rst_n = 1'b1;

  // PATTERN
  // x^7 + x^6 + 1 from the seed 0x7f, as tools/prbs7.py makes it for the chain bench
  logic bits [BITS];

  initial begin : pattern
    logic [6:0] state;
    logic next;
    state = 7'h7f;
    for (int k = 0; k < BITS; k++) begin
      next = state[6] ^ state[5];
      state = {state[5:0], next};
      bits[k] = next;
    end
  end

  function automatic real level(input int k);
    return (k < 0 || k >= BITS) ? 0.0 : (bits[k] ? AMPLITUDE : -AMPLITUDE);
  endfunction

  // Current at time t (ps): each bit starts with a linear edge from the level of the last one
  function automatic real drive(input real t);
    int  k = $floor((t - START_PS) / BIT_PS);
    real into = t - START_PS - real'(k) * BIT_PS;
    if (t < START_PS) return 0.0;
    if (into >= EDGE_PS) return level(k);
    return level(k - 1) + (level(k) - level(k - 1)) * into / EDGE_PS;
  endfunction

  // DRIVE AND RECORD
  // Half a step ahead of the model, the drive takes the value at the next step's end, and the
  // row written holds the output of the step just taken.
  initial begin : run
    string path;
    int    file;
    int    k;
    real   t;
    if (!$value$plusargs("wave=%s", path)) $fatal(1, "grunion_rx_eye_tb: give +wave=PATH");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "grunion_rx_eye_tb: cannot write %0s", path);
    $fdisplay(file, "time vout bit index");

    #(STEP_PS / 2.0);
    forever begin
      t = $realtime - STEP_PS / 2.0;
      if (t >= START_PS) begin
        k = $floor((t - START_PS) / BIT_PS);
        if (k >= BITS) break;
        $fdisplay(file, "%.6e %.9e %0d %0d", t * 1e-12, vout, bits[k], k);
      end
      iin = drive(t + STEP_PS);
      #(STEP_PS);
    end
    $fclose(file);

    if (done !== 1'b1) $fatal(1, "grunion_rx_eye_tb: calibration not done when the pattern started");
    $display("code = %0d", trim);
    $display("step_ps = %0d", STEP_PS);
    $finish;
  end

  initial begin
    wait (done === 1'b1);
    if ($realtime > START_PS - 50_000) $fatal(1, "grunion_rx_eye_tb: done at %0t, too close to the pattern", $time);
  end

endmodule
