// Self-checking bench of sar_cal around the real-number model of the lane.
`timescale 1ps/1fs

module sar_cal_tb;

  parameter int STEP_PS = 10;           // model time step

  localparam int HALF_PS     = 10_000;  // 50 MHz clock
  localparam int ENABLE_EDGE = 34;      // falling edges from release: two synchroniser flops, 32 waited
  localparam int DECISIONS   = 6;
  localparam int DONE_EDGE   = ENABLE_EDGE + DECISIONS;
  localparam int HOLD_EDGES  = 6;
  localparam int SETTLE_PS   = 400_000;
  localparam int CODES       = 64;
  localparam int RESET_CODE  = 32;
  localparam real VOS_PROBE  = 10e-3;   // V, offset added to measure its gain to vout

  // Outputs are read 2 ns after the edge or reset that moves them, so that a routed netlist with
  // its cell delays is judged as the RTL is.
  localparam int SAMPLE_PS   = 2_000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp;
  logic [5:0] trim;
  logic       cmp_en;
  logic       done;
  logic       forcing = 1'b1;           // model held at forced_code, comparator off
  logic [5:0] forced_code = RESET_CODE;
  real        iin = 0.0;
  real        vout;

  sar_cal sar (.clk(clk), .rst_n(rst_n), .cmp(cmp), .trim(trim), .cmp_en(cmp_en), .done(done));

  grunion_rx_model #(.STEP_PS(STEP_PS)) dut (
    .iin(iin), .clk(clk), .cmp_en(forcing ? 1'b0 : cmp_en), .trim(forcing ? forced_code : trim),
    .vout(vout), .cmp(cmp));

  always #HALF_PS clk = ~clk;

  // RESULTS
  int    failures = 0;
  int    cases = 0;
  string case_name = "dc";
  real   worst_prediction = 0.0;      // V, settled output against the predicted one

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s: %s at %t", case_name, what, $realtime);
  endtask

  // Trim and cmp_en move on the falling clock edge or in reset, never while the comparator decides.
  always @(trim or cmp_en)
    if (!forcing && rst_n === 1'b1 && clk === 1'b1) fail("trim or cmp_en moved while clk was high");

  // DAC
  real nominal_zero;
  real nominal_step [6];
  real nominal_offset;
  real nominal_vos;

  function automatic real bit_step(input int position);
    case (position)
      0: return dut.dac_bit0;
      1: return dut.dac_bit1;
      2: return dut.dac_bit2;
      3: return dut.dac_bit3;
      4: return dut.dac_bit4;
      default: return dut.dac_bit5;
    endcase
  endfunction

  task automatic set_bit_step(input int position, input real value);
    case (position)
      0: dut.dac_bit0 = value;
      1: dut.dac_bit1 = value;
      2: dut.dac_bit2 = value;
      3: dut.dac_bit3 = value;
      4: dut.dac_bit4 = value;
      default: dut.dac_bit5 = value;
    endcase
  endtask

  function automatic real dac_current(input int code);
    real sum = dut.dac_zero;
    for (int position = 0; position < 6; position++)
      if (code[position]) sum += bit_step(position);
    return sum;
  endfunction

  // Every step scaled as the unit current moves; one bit may take its own scale. The bit's
  // units sit on inn at code 0, so its change moves dac_zero by half its step, opposite in sign.
  task automatic set_dac(input real scale, input int odd_bit, input real odd_scale);
    dut.dac_zero = nominal_zero * scale;
    for (int position = 0; position < 6; position++)
      set_bit_step(position, nominal_step[position] * scale * (position == odd_bit ? odd_scale : 1.0));
    if (odd_bit >= 0)
      dut.dac_zero = dut.dac_zero - nominal_step[odd_bit] * scale * (odd_scale - 1.0) / 2.0;
  endtask

  // DC BEHAVIOUR OF THE MODEL
  // The loop's DC gain from DAC current to vout, and from vos to vout, are read from the model at
  // forced codes, so the best code follows the model as it is.
  real gain;       // Ohm
  real vos_gain;
  real v_reset;    // V, at the reset code with the nominal DAC and vos

  task automatic settled(output real value);
    real first;
    #(SETTLE_PS);
    first = vout;
    #(HALF_PS * 4);
    value = vout;
    if (!(value - first < 1e-6 && first - value < 1e-6)) fail("model output not settled at DC");
  endtask

  task automatic measure_dc;
    real v_low, v_high, v_shifted;
    forcing = 1'b1;
    forced_code = 0;
    settled(v_low);
    forced_code = CODES - 1;
    settled(v_high);
    forced_code = RESET_CODE;
    settled(v_reset);
    dut.vos = nominal_vos + VOS_PROBE;
    settled(v_shifted);
    dut.vos = nominal_vos;
    gain = (v_high - v_low) / (dac_current(CODES - 1) - dac_current(0));
    vos_gain = (v_shifted - v_reset) / VOS_PROBE;
    $display("dc_gain_ohm = %.2f", gain);
    $display("vos_gain = %.4f", vos_gain);
    $display("trim_span_mv = %.3f", (v_low - v_high) * 1e3);
    if (!(gain > 0.0) || !(vos_gain > 0.0)) begin
      fail("DC gain of the model not positive");
      $display("failures = %0d", failures);
      $finish;
    end
    forcing = 1'b0;
  endtask

  // Untrimmed output at the reset code, from the trip point, as a share of half the trim span
  task automatic place(input real share);
    real span = gain * (dac_current(0) - dac_current(CODES - 1));
    real wanted = dut.cmp_offset + share * span / 2.0;
    real moved = gain * (dac_current(RESET_CODE) - (nominal_zero + nominal_step[5]));
    dut.vos = nominal_vos + (wanted - v_reset - moved) / vos_gain;
  endtask

  // ONE CALIBRATION
  task automatic expect_reset_state(input string when);
    if (trim !== 6'(RESET_CODE) || cmp_en !== 1'b0 || done !== 1'b0)
      fail($sformatf("%s: trim %b cmp_en %b done %b, not the reset state", when, trim, cmp_en, done));
  endtask

  task automatic release_reset;
    repeat (2) @(negedge clk);
    #(SAMPLE_PS) expect_reset_state("in reset");
    @(posedge clk);
    #3_000 rst_n = 1'b1;
  endtask

  // abort_edges > 0: reset asserted that many falling edges after release, 3 ns after the next
  // rising edge (abort_on_edge: on the falling edge itself), then a whole calibration follows.
  task automatic calibrate(input string name, input real share, input int abort_edges = 0,
                           input bit abort_on_edge = 1'b0);
    int  edges = 0;
    int  decisions = 0;
    int  enable_edge = -1;
    int  done_edge = -1;
    int  final_code = -1;
    bit  bad_enable = 1'b0;
    bit  bad_done = 1'b0;
    bit  bad_hold = 1'b0;
    bit  bad_unknown = 1'b0;
    real v_start = 0.0;
    real v_final;

    case_name = name;
    cases++;
    rst_n = 1'b0;
    #(SAMPLE_PS) expect_reset_state("reset asserted");
    place(share);
    release_reset();

    if (abort_edges > 0) begin
      repeat (abort_edges) @(negedge clk);
      if (!abort_on_edge) @(posedge clk) #3_000;
      rst_n = 1'b0;
      #(SAMPLE_PS) expect_reset_state("reset asserted in the search");
      release_reset();
    end

    while (edges < DONE_EDGE + HOLD_EDGES) begin
      @(negedge clk);
      #(SAMPLE_PS) edges++;
      if ((^{trim, cmp_en, done}) === 1'bx) bad_unknown = 1'b1;
      if (cmp_en === 1'b1 && enable_edge < 0) begin
        enable_edge = edges;
        v_start = vout;
        if (trim !== 6'(RESET_CODE)) fail("trim left the reset code before cmp_en rose");
      end
      if (done === 1'b1 && done_edge < 0) begin
        done_edge = edges;
        final_code = trim;
        if (decisions != DECISIONS) fail($sformatf("done after %0d decisions", decisions));
      end
      if (cmp_en !== (edges >= ENABLE_EDGE && edges < DONE_EDGE)) bad_enable = 1'b1;
      if (done !== (edges >= DONE_EDGE)) bad_done = 1'b1;
      if (done_edge > 0 && edges > done_edge && trim !== final_code) bad_hold = 1'b1;
      @(posedge clk);
      if (cmp_en === 1'b1) decisions++;
    end
    v_final = vout;

    if (bad_unknown) fail("unknown output");
    if (bad_enable) fail($sformatf("cmp_en high outside falling edges %0d to %0d, first at %0d",
                                   ENABLE_EDGE, DONE_EDGE - 1, enable_edge));
    if (bad_done) fail($sformatf("done not at falling edge %0d, first at %0d", DONE_EDGE, done_edge));
    if (decisions != DECISIONS) fail($sformatf("%0d decisions in all", decisions));
    if (bad_hold) fail("code not held after done");
    if (final_code >= 0 && enable_edge > 0) judge_code(final_code, v_start, v_final);
    else fail("no final code");
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // BEST CODE
  // The settled output of each code follows from the one at the reset code, since the DAC
  // currents add exactly. With a monotonic DAC the search must end within one code of the best;
  // with a non-monotonic one, neighbouring codes need not be neighbours in output, so the final
  // output may instead lie within one mean step of the best output.
  task automatic judge_code(input int final_code, input real v_start, input real v_final);
    real level [CODES];
    real trip = dut.cmp_offset;
    real step;
    real error;
    int  best = 0;
    bit  all_above = 1'b1;
    bit  all_below = 1'b1;
    bit  monotonic = 1'b1;

    for (int code = 0; code < CODES; code++) begin
      level[code] = v_start + gain * (dac_current(code) - dac_current(RESET_CODE));
      if (level[code] <= trip) all_above = 1'b0;
      if (level[code] > trip) all_below = 1'b0;
      if (code > 0 && level[code] >= level[code - 1]) monotonic = 1'b0;
      if (magnitude(level[code] - trip) < magnitude(level[best] - trip)) best = code;
    end
    step = (level[0] - level[CODES - 1]) / (CODES - 1);

    error = magnitude(v_final - level[final_code]);
    if (error > worst_prediction) worst_prediction = error;
    if (error > step / 4.0)
      fail($sformatf("settled output %.3f mV, %.3f mV predicted", v_final * 1e3, level[final_code] * 1e3));

    if (all_above && final_code != CODES - 1)
      fail($sformatf("code %0d, not %0d, with the offset beyond the range", final_code, CODES - 1));
    else if (all_below && final_code != 0)
      fail($sformatf("code %0d, not 0, with the offset beyond the range", final_code));
    else if (!(final_code - best <= 1 && best - final_code <= 1)
             && !(!monotonic && magnitude(level[final_code] - trip) <= magnitude(level[best] - trip) + step))
      fail($sformatf("code %0d, best %0d (%.3f against %.3f mV from the trip point)", final_code,
                     best, (level[final_code] - trip) * 1e3, (level[best] - trip) * 1e3));
    $display("case %-22s code %2d best %2d untrimmed %8.3f mV residual %7.3f mV", case_name,
             final_code, best, (v_start - trip) * 1e3, (v_final - trip) * 1e3);
  endtask

  // CASES
  real shares [20] = '{-1.45, -1.06, -0.985, -0.87, -0.63, -0.41, -0.22, -0.09, -0.013, 0.0,
                     0.006, 0.037, 0.12, 0.27, 0.48, 0.71, 0.91, 0.97, 1.04, 1.5};

  initial begin
    $timeformat(-9, 1, " ns", 0);
    #1;
    nominal_zero = dut.dac_zero;
    for (int position = 0; position < 6; position++) nominal_step[position] = bit_step(position);
    nominal_offset = dut.cmp_offset;
    nominal_vos = dut.vos;
    measure_dc();

    // Untrimmed offset across the trim range and beyond
    foreach (shares[index]) calibrate($sformatf("offset %+.3f", shares[index]), shares[index]);

    // Comparator offsets of both signs
    dut.cmp_offset = nominal_offset + 4e-3;
    calibrate("comparator +4 mV", 0.3);
    calibrate("comparator +4 mV", -0.96);
    dut.cmp_offset = nominal_offset - 4e-3;
    calibrate("comparator -4 mV", -0.3);
    calibrate("comparator -4 mV", 0.96);
    dut.cmp_offset = nominal_offset + 1.2e-3;
    calibrate("comparator +1.2 mV", 0.02);
    dut.cmp_offset = nominal_offset - 2.3e-3;
    calibrate("comparator -2.3 mV", -0.02);
    dut.cmp_offset = nominal_offset;

    // Unit current across the corners and beyond
    set_dac(0.65, -1, 1.0);
    calibrate("steps x0.65", 0.55);
    calibrate("steps x0.65", -0.98);
    set_dac(0.5, -1, 1.0);
    calibrate("steps x0.5", -0.35);
    calibrate("steps x0.5", 1.2);
    set_dac(1.3, -1, 1.0);
    calibrate("steps x1.3", 0.8);
    calibrate("steps x1.3", -0.15);
    set_dac(1.5, -1, 1.0);
    calibrate("steps x1.5", -0.7);
    calibrate("steps x1.5", 0.99);

    // One bit mismatched, near its own transition
    set_dac(1.0, 5, 1.03);
    calibrate("bit 5 x1.03", 0.01);
    calibrate("bit 5 x1.03", -0.02);
    set_dac(1.0, 5, 0.955);
    calibrate("bit 5 x0.955", 0.02);
    calibrate("bit 5 x0.955", -0.01);
    set_dac(1.0, 4, 1.08);
    calibrate("bit 4 x1.08", 0.51);
    calibrate("bit 4 x1.08", -0.49);
    set_dac(1.0, 3, 0.85);
    calibrate("bit 3 x0.85", 0.26);
    set_dac(1.0, 1, 1.4);
    calibrate("bit 1 x1.4", -0.6);
    set_dac(1.0, 0, 0.5);
    calibrate("bit 0 x0.5", 0.33);
    set_dac(1.0, 0, 1.6);
    calibrate("bit 0 x1.6", -0.74);
    set_dac(1.0, -1, 1.0);

    // Reset in the settling wait and in the middle of a search
    calibrate("reset in the wait", 0.4, 20);
    calibrate("reset after 3 decisions", -0.55, ENABLE_EDGE + 2);
    calibrate("reset on a falling edge", 0.66, ENABLE_EDGE + 4, 1'b1);
    calibrate("reset as done rises", -0.2, DONE_EDGE, 1'b1);

    $display("cases = %0d", cases);
    $display("worst_prediction_uv = %.2f", worst_prediction * 1e6);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
