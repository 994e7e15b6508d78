// Self-checking bench of sar_cal around the real-number model of the lane.
`timescale 1ps/1fs

module sar_cal_tb;

  parameter int STEP_PS = 10;           // model time step

  localparam int HALF_PS     = 10_000;  // 50 MHz clock
  localparam int ENABLE_EDGE = 34;      // falling edges from release: two synchroniser flops, 32 waited
  localparam int DECISIONS   = 6;
  localparam int DONE_EDGE   = ENABLE_EDGE + DECISIONS;
  localparam int SWAP_EDGE   = DONE_EDGE;  // swap search: the first search ends here
  localparam int SWAP_ENABLE = SWAP_EDGE + 4;  // and the second starts after the swap wait
  localparam int SWAP_DONE   = SWAP_ENABLE + DECISIONS;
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
  logic       cal_swap = 1'b0;
  logic [5:0] trim;
  logic       cmp_en;
  logic       swap;
  logic       done;
  logic       forcing = 1'b1;           // model held at forced_code, comparator off
  logic [5:0] forced_code = RESET_CODE;
  real        iin = 0.0;
  real        vout;

  sar_cal sar (.clk(clk), .rst_n(rst_n), .cmp(cmp), .cal_swap(cal_swap), .trim(trim),
               .cmp_en(cmp_en), .swap(swap), .done(done));

  grunion_rx_model #(.STEP_PS(STEP_PS)) dut (
    .iin(iin), .clk(clk), .cmp_en(forcing ? 1'b0 : cmp_en), .swap(forcing ? 1'b0 : swap),
    .trim(forcing ? forced_code : trim), .vout(vout), .cmp(cmp));

  always #HALF_PS clk = ~clk;

  // RESULTS
  int    failures = 0;
  int    cases = 0;
  int    failed_cases = 0;
  bit    case_failed = 1'b0;
  string case_name = "dc";
  real   worst_prediction = 0.0;      // V, settled output against the predicted one
  real   worst_swap_residual = 0.0;   // mean steps from the target, swap search inside the range
  bit    swap_mode = 1'b0;            // cal_swap of the next calibrations

  task automatic fail(input string what);
    failures++;
    if (!case_failed) failed_cases++;
    case_failed = 1'b1;
    $display("FAIL %s: %s at %t", case_name, what, $realtime);
  endtask

  // Trim, cmp_en and swap move on the falling clock edge or in reset, never while the comparator
  // decides.
  always @(trim or cmp_en or swap)
    if (!forcing && rst_n === 1'b1 && clk === 1'b1) fail("trim, cmp_en or swap moved while clk was high");

  // DAC
  real nominal_zero;
  real nominal_step [6];
  real nominal_offset;
  real nominal_offset_swap;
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

  // COMPARATOR
  // The comparator's own offset moves its trip point on vout one way with swap low and the other
  // way with swap high. A residual is what the swap leaves (switch mismatch, kickback).
  task automatic set_comparator(input real offset, input real residual = 0.0);
    dut.cmp_offset = nominal_offset + offset;
    dut.cmp_offset_swap = nominal_offset_swap - offset + 2.0 * residual;
  endtask

  // The output a calibration aims at: the trip point, or with the swap the mean of both
  function automatic real target();
    return swap_mode ? (dut.cmp_offset + dut.cmp_offset_swap) / 2.0 : dut.cmp_offset;
  endfunction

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

  // Untrimmed output at the reset code, from the target, as a share of half the trim span
  task automatic place(input real share);
    real span = gain * (dac_current(0) - dac_current(CODES - 1));
    real wanted = target() + share * span / 2.0;
    real moved = gain * (dac_current(RESET_CODE) - (nominal_zero + nominal_step[5]));
    dut.vos = nominal_vos + (wanted - v_reset - moved) / vos_gain;
  endtask

  // ONE CALIBRATION
  task automatic expect_reset_state(input string when);
    if (trim !== 6'(RESET_CODE) || cmp_en !== 1'b0 || swap !== 1'b0 || done !== 1'b0)
      fail($sformatf("%s: trim %b cmp_en %b swap %b done %b, not the reset state", when, trim,
                     cmp_en, swap, done));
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
    int  done_edge_wanted = swap_mode ? SWAP_DONE : DONE_EDGE;
    int  decisions_wanted = swap_mode ? 2 * DECISIONS : DECISIONS;
    int  edges = 0;
    int  decisions = 0;
    int  enable_edge = -1;
    int  done_edge = -1;
    int  final_code = -1;
    int  last_trial [2] = '{-1, -1};  // trim before each search's last decision
    logic last_decision [2] = '{1'bx, 1'bx};
    bit  bad_enable = 1'b0;
    bit  bad_swap = 1'b0;
    bit  bad_wait = 1'b0;
    bit  bad_done = 1'b0;
    bit  bad_hold = 1'b0;
    bit  bad_unknown = 1'b0;
    bit  enable_wanted;
    real v_start = 0.0;
    real v_final;

    case_name = name;
    case_failed = 1'b0;
    cases++;
    rst_n = 1'b0;
    cal_swap = swap_mode;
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

    while (edges < done_edge_wanted + HOLD_EDGES) begin
      @(negedge clk);
      // the decision that sar_cal takes on this edge
      if (edges + 1 == SWAP_EDGE) last_decision[0] = cmp;
      if (edges + 1 == SWAP_DONE) last_decision[1] = cmp;
      #(SAMPLE_PS) edges++;
      if ((^{trim, cmp_en, swap, done}) === 1'bx) bad_unknown = 1'b1;
      if (cmp_en === 1'b1 && enable_edge < 0) begin
        enable_edge = edges;
        v_start = vout;
        if (trim !== 6'(RESET_CODE)) fail("trim left the reset code before cmp_en rose");
      end
      if (edges == SWAP_EDGE - 1) last_trial[0] = trim;
      if (edges == SWAP_DONE - 1) last_trial[1] = trim;
      if (done === 1'b1 && done_edge < 0) begin
        done_edge = edges;
        final_code = trim;
        if (decisions != decisions_wanted) fail($sformatf("done after %0d decisions", decisions));
      end
      enable_wanted = (edges >= ENABLE_EDGE && edges < DONE_EDGE)
                      || (swap_mode && edges >= SWAP_ENABLE && edges < SWAP_DONE);
      if (cmp_en !== enable_wanted) bad_enable = 1'b1;
      if (swap !== (swap_mode && edges >= SWAP_EDGE && edges < SWAP_DONE)) bad_swap = 1'b1;
      if (swap_mode && edges >= SWAP_EDGE && edges <= SWAP_ENABLE && trim !== 6'(RESET_CODE))
        bad_wait = 1'b1;
      if (done !== (edges >= done_edge_wanted)) bad_done = 1'b1;
      if (done_edge > 0 && edges > done_edge && trim !== final_code) bad_hold = 1'b1;
      @(posedge clk);
      if (cmp_en === 1'b1) decisions++;
    end
    v_final = vout;

    if (bad_unknown) fail("unknown output");
    if (bad_enable && swap_mode)
      fail($sformatf("cmp_en high outside falling edges %0d to %0d and %0d to %0d, first at %0d",
                     ENABLE_EDGE, SWAP_EDGE - 1, SWAP_ENABLE, SWAP_DONE - 1, enable_edge));
    else if (bad_enable)
      fail($sformatf("cmp_en high outside falling edges %0d to %0d, first at %0d",
                     ENABLE_EDGE, DONE_EDGE - 1, enable_edge));
    if (bad_swap && swap_mode)
      fail($sformatf("swap high outside falling edges %0d to %0d", SWAP_EDGE, SWAP_DONE - 1));
    else if (bad_swap)
      fail("swap rose with cal_swap low");
    if (bad_wait) fail($sformatf("trim left the reset code in the swap wait, edges %0d to %0d",
                                 SWAP_EDGE, SWAP_ENABLE));
    if (bad_done) fail($sformatf("done not at falling edge %0d, first at %0d", done_edge_wanted, done_edge));
    if (decisions != decisions_wanted) fail($sformatf("%0d decisions in all", decisions));
    if (bad_hold) fail("code not held after done");
    if (final_code < 0 || enable_edge < 0) fail("no final code");
    else if (!swap_mode) judge_single(final_code, v_start, v_final);
    else if (last_trial[0] < 0 || last_trial[1] < 0 || $isunknown(last_decision[0])
             || $isunknown(last_decision[1])) fail("search codes not seen");
    else judge_swapped(final_code, v_start, v_final,
                       last_decision[0] ? last_trial[0] : last_trial[0] & ~1,
                       last_decision[1] ? last_trial[1] & ~1 : last_trial[1]);
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // BEST CODE
  // The settled output of each code follows from the one at the reset code, since the DAC
  // currents add exactly. With a monotonic DAC a search must end within one code of the best;
  // with a non-monotonic one, neighbouring codes need not be neighbours in output, so the final
  // output may instead lie within one mean step of the best output.
  real level [CODES];
  real step;
  bit  monotonic;

  task automatic predict(input real v_start);
    monotonic = 1'b1;
    for (int code = 0; code < CODES; code++) begin
      level[code] = v_start + gain * (dac_current(code) - dac_current(RESET_CODE));
      if (code > 0 && level[code] >= level[code - 1]) monotonic = 1'b0;
    end
    step = (level[0] - level[CODES - 1]) / (CODES - 1);
  endtask

  function automatic int best_code(input real aim);
    int best = 0;
    for (int code = 1; code < CODES; code++)
      if (magnitude(level[code] - aim) < magnitude(level[best] - aim)) best = code;
    return best;
  endfunction

  // A trip point above every code's output drives the search to the last code, and one below
  // every output to code 0
  function automatic bit all_above(input real trip);
    for (int code = 0; code < CODES; code++) if (level[code] <= trip) return 1'b0;
    return 1'b1;
  endfunction

  function automatic bit all_below(input real trip);
    for (int code = 0; code < CODES; code++) if (level[code] > trip) return 1'b0;
    return 1'b1;
  endfunction

  function automatic bit clipped(input real trip);
    return all_above(trip) || all_below(trip);
  endfunction

  task automatic judge(input string what, input int code, input real aim);
    int best = best_code(aim);
    if (all_above(aim) && code != CODES - 1)
      fail($sformatf("%s code %0d, not %0d, with the offset beyond the range", what, code, CODES - 1));
    else if (all_below(aim) && code != 0)
      fail($sformatf("%s code %0d, not 0, with the offset beyond the range", what, code));
    else if (!(code - best <= 1 && best - code <= 1)
             && !(!monotonic && magnitude(level[code] - aim) <= magnitude(level[best] - aim) + step))
      fail($sformatf("%s code %0d, best %0d (%.3f against %.3f mV from the aim)", what, code,
                     best, (level[code] - aim) * 1e3, (level[best] - aim) * 1e3));
  endtask

  task automatic check_settled(input int final_code, input real v_final);
    real error = magnitude(v_final - level[final_code]);
    if (error > worst_prediction) worst_prediction = error;
    if (error > step / 4.0)
      fail($sformatf("settled output %.3f mV, %.3f mV predicted", v_final * 1e3, level[final_code] * 1e3));
  endtask

  task automatic judge_single(input int final_code, input real v_start, input real v_final);
    real trip = dut.cmp_offset;
    predict(v_start);
    check_settled(final_code, v_final);
    judge("final", final_code, trip);
    $display("case %-36s code %2d best %2d untrimmed %8.3f mV residual %7.3f mV", case_name,
             final_code, best_code(trip), (v_start - trip) * 1e3, (v_final - trip) * 1e3);
  endtask

  // Each search is judged against its own trip point. The final code must be the rounded mean
  // of the two, and lie within one code of the best for the mean trip point unless a search was
  // clipped at the end of the range.
  task automatic judge_swapped(input int final_code, input real v_start, input real v_final,
                               input int code_a, input int code_b);
    real   aim = target();
    int    mean = (code_a + code_b + 1) / 2;
    bit    unclipped;
    string note = "";
    predict(v_start);
    unclipped = !clipped(dut.cmp_offset) && !clipped(dut.cmp_offset_swap);
    check_settled(final_code, v_final);
    judge("first search", code_a, dut.cmp_offset);
    judge("second search", code_b, dut.cmp_offset_swap);
    if (final_code != mean)
      fail($sformatf("final code %0d, not %0d, the rounded mean of %0d and %0d", final_code, mean,
                     code_a, code_b));
    else if (unclipped) begin
      judge("final", final_code, aim);
      if (monotonic && magnitude(v_final - aim) / step > worst_swap_residual)
        worst_swap_residual = magnitude(v_final - aim) / step;
    end
    if (!unclipped) note = ", clipped";
    $display("case %-36s code %2d best %2d untrimmed %8.3f mV residual %7.3f mV, searches %2d %2d%s",
             case_name, final_code, best_code(aim), (v_start - aim) * 1e3, (v_final - aim) * 1e3,
             code_a, code_b, note);
  endtask

  // CASES
  real shares [20] = '{-1.45, -1.06, -0.985, -0.87, -0.63, -0.41, -0.22, -0.09, -0.013, 0.0,
                     0.006, 0.037, 0.12, 0.27, 0.48, 0.71, 0.91, 0.97, 1.04, 1.5};
  real swap_shares [12] = '{-1.45, -0.985, -0.63, -0.22, -0.013, 0.0, 0.006, 0.037, 0.27, 0.71,
                          0.97, 1.04};

  // Comparator offset (mV) and untrimmed share of each swap case with both trip points inside
  // the range, then of those where one or both fall beyond it
  real inside_offsets [12] = '{10.0, 10.0, -10.0, -10.0, 7.3, -6.1, 4.0, -4.0, 2.3, -1.2, 0.45, -0.2};
  real inside_shares [12]  = '{0.1, -0.2, 0.15, -0.25, 0.3, -0.4, 0.55, -0.6, 0.02, -0.02, 0.5, 0.8};
  real beyond_offsets [5]  = '{10.0, -10.0, 5.0, -7.0, 10.0};
  real beyond_shares [5]   = '{0.5, -0.45, -0.85, 0.9, 1.3};

  initial begin
    $timeformat(-9, 1, " ns", 0);
    #1;
    nominal_zero = dut.dac_zero;
    for (int position = 0; position < 6; position++) nominal_step[position] = bit_step(position);
    nominal_offset = dut.cmp_offset;
    nominal_offset_swap = dut.cmp_offset_swap;
    nominal_vos = dut.vos;
    measure_dc();

    // SINGLE SEARCH
    swap_mode = 1'b0;

    // Untrimmed offset across the trim range and beyond
    foreach (shares[index]) calibrate($sformatf("offset %+.3f", shares[index]), shares[index]);

    // Comparator offsets of both signs
    set_comparator(4e-3);
    calibrate("comparator +4 mV", 0.3);
    calibrate("comparator +4 mV", -0.96);
    set_comparator(-4e-3);
    calibrate("comparator -4 mV", -0.3);
    calibrate("comparator -4 mV", 0.96);
    set_comparator(1.2e-3);
    calibrate("comparator +1.2 mV", 0.02);
    set_comparator(-2.3e-3);
    calibrate("comparator -2.3 mV", -0.02);
    set_comparator(10e-3);
    calibrate("comparator +10 mV", 0.2);
    set_comparator(-10e-3);
    calibrate("comparator -10 mV", -0.1);
    set_comparator(0.0);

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

    // SWAP SEARCH
    swap_mode = 1'b1;

    // Untrimmed offset across the range and beyond, no comparator offset
    foreach (swap_shares[index])
      calibrate($sformatf("swap, offset %+.3f", swap_shares[index]), swap_shares[index]);

    // Comparator offsets of both signs, both trip points inside the range
    foreach (inside_offsets[index]) begin
      set_comparator(inside_offsets[index] * 1e-3);
      calibrate($sformatf("swap, comparator %+.2f mV", inside_offsets[index]), inside_shares[index]);
    end

    // One trip point or both beyond the range
    foreach (beyond_offsets[index]) begin
      set_comparator(beyond_offsets[index] * 1e-3);
      calibrate($sformatf("swap, comparator %+.2f mV", beyond_offsets[index]), beyond_shares[index]);
    end

    // Comparator offset not wholly cancelled by the swap
    set_comparator(3e-3, 0.2e-3);
    calibrate("swap, comparator +3 mV, left 0.2", 0.1);
    set_comparator(-5e-3, -0.2e-3);
    calibrate("swap, comparator -5 mV, left -0.2", -0.3);

    // Unit current across the corners and beyond, with comparator offsets
    set_dac(0.5, -1, 1.0);
    set_comparator(5e-3);
    calibrate("swap, steps x0.5, comparator +5", 0.1);
    set_comparator(-3e-3);
    calibrate("swap, steps x0.5, comparator -3", -0.3);
    set_comparator(10e-3);
    calibrate("swap, steps x0.5, comparator +10", 0.0);
    set_dac(0.65, -1, 1.0);
    set_comparator(6e-3);
    calibrate("swap, steps x0.65, comparator +6", 0.2);
    set_dac(1.3, -1, 1.0);
    set_comparator(-8e-3);
    calibrate("swap, steps x1.3, comparator -8", 0.35);
    set_dac(1.5, -1, 1.0);
    set_comparator(10e-3);
    calibrate("swap, steps x1.5, comparator +10", -0.4);
    set_comparator(-10e-3);
    calibrate("swap, steps x1.5, comparator -10", 0.5);

    // One bit mismatched, with comparator offsets
    set_dac(1.0, 5, 1.03);
    set_comparator(2e-3);
    calibrate("swap, bit 5 x1.03, comparator +2", 0.01);
    set_dac(1.0, 5, 0.955);
    set_comparator(-3e-3);
    calibrate("swap, bit 5 x0.955, comparator -3", 0.02);
    set_dac(1.0, 4, 1.08);
    set_comparator(4e-3);
    calibrate("swap, bit 4 x1.08, comparator +4", 0.5);
    set_dac(1.0, 3, 0.85);
    set_comparator(-2e-3);
    calibrate("swap, bit 3 x0.85, comparator -2", 0.26);
    set_dac(1.0, 1, 1.4);
    set_comparator(6e-3);
    calibrate("swap, bit 1 x1.4, comparator +6", -0.3);
    set_dac(1.0, 0, 0.5);
    set_comparator(1e-3);
    calibrate("swap, bit 0 x0.5, comparator +1", 0.33);
    set_dac(1.0, 0, 1.6);
    set_comparator(-1e-3);
    calibrate("swap, bit 0 x1.6, comparator -1", -0.74);
    set_dac(1.0, -1, 1.0);

    // Reset in the first search, the swap wait and the second search
    set_comparator(3e-3);
    calibrate("swap, reset in the first search", 0.25, ENABLE_EDGE + 3);
    calibrate("swap, reset in the swap wait", -0.35, SWAP_EDGE + 1);
    calibrate("swap, reset in the second search", 0.45, SWAP_ENABLE + 2);
    calibrate("swap, reset on a falling edge", -0.15, SWAP_ENABLE + 4, 1'b1);
    calibrate("swap, reset as done rises", 0.6, SWAP_DONE, 1'b1);
    set_comparator(0.0);

    $display("cases = %0d", cases);
    $display("failed_cases = %0d", failed_cases);
    $display("worst_prediction_uv = %.2f", worst_prediction * 1e6);
    $display("swap_residual_lsb = %.3f", worst_swap_residual);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
