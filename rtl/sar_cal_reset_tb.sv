// Reset test of sar_cal: no output may be unknown once reset has been asserted.
`timescale 1ps/1fs

module sar_cal_reset_tb;

  localparam int HALF_PS   = 10_000;  // 50 MHz clock
  localparam int SAMPLE_PS = 500;
  localparam int RUN_EDGES = 58;      // one whole swap calibration and a few held cycles

  logic       clk;
  logic       rst_n;
  logic       cmp;
  logic       cal_swap;
  logic [5:0] trim;
  logic       cmp_en;
  logic       swap;
  logic       done;

  logic       phase = 1'b0;
  logic       clock_unknown = 1'b1;
  logic       cmp_unknown = 1'b1;
  logic       cmp_level = 1'b0;
  logic       mode_unknown = 1'b1;
  logic       mode = 1'b1;
  logic [6:0] pattern = 7'h5b;        // PRBS7 for the decisions
  logic       armed = 1'b0;
  int         reset_unknowns = 0;
  int         samples = 0;
  int         calibrations = 0;

  sar_cal dut (.clk(clk), .rst_n(rst_n), .cmp(cmp), .cal_swap(cal_swap), .trim(trim),
               .cmp_en(cmp_en), .swap(swap), .done(done));

  // INPUTS
  // Unknown clock, decision and cal_swap only while reset is asserted; the sequence below keeps
  // to that.
  always #HALF_PS phase = ~phase;
  assign clk = clock_unknown ? 1'bx : phase;
  assign cmp = cmp_unknown ? 1'bx : cmp_level;
  assign cal_swap = mode_unknown ? 1'bx : mode;

  always @(posedge phase) begin
    pattern   <= {pattern[5:0], pattern[6] ^ pattern[5]};
    cmp_level <= pattern[6];
  end

  // UNKNOWN OUTPUTS
  always #SAMPLE_PS begin
    if (armed) begin
      samples++;
      // Icarus gives $isunknown of a concatenation as 1, so the reduction is used
      if ((^{trim, cmp_en, swap, done}) === 1'bx) begin
        reset_unknowns++;
        $display("unknown output at %t: trim %b cmp_en %b swap %b done %b", $time, trim, cmp_en,
                 swap, done);
      end
    end
  end

  always @(negedge rst_n) if (!armed) #1 armed = 1'b1;

  // SEQUENCE
  task automatic assert_reset;
    rst_n = 1'b0;
  endtask

  task automatic release_reset;
    if (clock_unknown || cmp_unknown || mode_unknown) $fatal(1, "reset released with an unknown input");
    rst_n = 1'b1;
  endtask

  task automatic follow(input int edges);
    repeat (edges) @(negedge phase);
    if (done === 1'b1) calibrations++;
  endtask

  // Every input but rst_n unknown for a while in reset, then cal_swap set to swapped
  task automatic unknown_inputs(input int ps, input logic swapped);
    clock_unknown = 1'b1;
    cmp_unknown   = 1'b1;
    mode_unknown  = 1'b1;
    #ps;
    clock_unknown = 1'b0;
    #(4 * HALF_PS);
    cmp_unknown   = 1'b0;
    #(2 * HALF_PS);
    mode          = swapped;
    mode_unknown  = 1'b0;
    #(HALF_PS + 3_000);
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // Power-up: every input unknown, then reset asserted with the clock, decision and cal_swap
    // still unknown
    rst_n = 1'bx;
    #2_000;
    assert_reset();
    #200_000;
    clock_unknown = 1'b0;
    #100_000;
    cmp_unknown = 1'b0;
    #30_000;
    mode_unknown = 1'b0;
    #25_000;
    release_reset();
    follow(RUN_EDGES);

    // Reset during the settling wait, into each value of cal_swap
    @(posedge phase) #4_000;
    assert_reset();
    unknown_inputs(60_000, 1'b1);
    release_reset();
    follow(12);
    @(posedge phase) #4_000;
    assert_reset();
    unknown_inputs(40_000, 1'b0);
    release_reset();
    follow(RUN_EDGES);

    // Reset in the middle of a search, while the comparator decides
    @(posedge phase) #4_000;
    assert_reset();
    #30_000;
    release_reset();
    follow(37);
    @(posedge phase) #4_000;
    assert_reset();
    unknown_inputs(80_000, 1'b1);
    release_reset();
    follow(RUN_EDGES);

    // Reset on a falling clock edge in the middle of a search, released on another
    @(posedge phase) #4_000;
    assert_reset();
    #30_000;
    release_reset();
    follow(36);
    assert_reset();
    follow(3);
    release_reset();
    follow(RUN_EDGES);

    // Reset in the swap wait
    @(posedge phase) #4_000;
    assert_reset();
    #30_000;
    release_reset();
    follow(42);
    @(posedge phase) #4_000;
    assert_reset();
    unknown_inputs(50_000, 1'b1);
    release_reset();
    follow(RUN_EDGES);

    // Reset in the second search, in the high phase and on a falling edge
    @(posedge phase) #4_000;
    assert_reset();
    #30_000;
    release_reset();
    follow(47);
    @(posedge phase) #4_000;
    assert_reset();
    unknown_inputs(70_000, 1'b1);
    release_reset();
    follow(46);
    assert_reset();
    follow(3);
    release_reset();
    follow(RUN_EDGES);

    // Reset after done, with the unknown decision arriving with it, once in each mode
    @(posedge phase) #4_000;
    assert_reset();
    cmp_unknown = 1'b1;
    #50_000;
    cmp_unknown = 1'b0;
    mode = 1'b0;
    #13_000;
    release_reset();
    follow(RUN_EDGES);
    @(posedge phase) #4_000;
    assert_reset();
    cmp_unknown = 1'b1;
    mode_unknown = 1'b1;
    #50_000;
    cmp_unknown = 1'b0;
    mode = 1'b1;
    mode_unknown = 1'b0;
    #13_000;
    release_reset();
    follow(RUN_EDGES);

    if (samples < 1000) $fatal(1, "only %0d samples taken", samples);
    $display("samples = %0d", samples);
    $display("calibrations = %0d of 8", calibrations);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
