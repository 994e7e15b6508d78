// Self-checking search of the routed sar_cal against a comparator with a fixed target code.
`timescale 1ns/1ps
module sar_cal_gate_tb;

  localparam real HALF_PERIOD = 10.0;
  localparam int  WAIT_LIMIT = 100;  // cycles from reset release to done

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp = 1'b0;
  logic [5:0] trim;
  logic       cmp_en;
  logic       done;

  int targets[8] = '{0, 63, 32, 31, 1, 62, 42, 21};
  int target;
  int decisions;
  int failures = 0;

  sar_cal dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .cmp    (cmp),
    .trim   (trim),
    .cmp_en (cmp_en),
    .done   (done)
  );

  always #(HALF_PERIOD) clk = ~clk;

  // COMPARATOR
  // Decides on the rising edge while enabled and holds its decision, as the SR latch does
  always @(posedge clk) begin
    if (cmp_en) begin
      cmp <= #1 (trim <= target);
      decisions <= decisions + 1;
    end
  end

  // Icarus 13 returns 1 from $isunknown of any concatenation, so each output is tested alone
  function automatic bit unknown_output();
    return $isunknown(trim) || $isunknown(cmp_en) || $isunknown(done);
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("FAIL target %0d: %s (trim %b, cmp_en %b, done %b)", target, what, trim, cmp_en, done);
  endtask

  task automatic search(input int code);
    int cycles;

    // RESET
    target = code;
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #(HALF_PERIOD / 2);
    if (unknown_output()) fail("unknown output in reset");
    else if (trim != 6'd32 || cmp_en || done) fail("wrong state in reset");
    decisions = 0;

    // Release in the high half-period, away from the falling edge that the flops use
    rst_n = 1'b1;

    // SEARCH
    cycles = 0;
    while (done !== 1'b1 && cycles < WAIT_LIMIT) begin
      @(posedge clk);
      cycles++;
      if (unknown_output()) begin
        fail("unknown output during the search");
        break;
      end
    end

    // RESULT
    if (done !== 1'b1) fail("done never rose");
    else begin
      if (decisions != 6) fail($sformatf("%0d decisions", decisions));
      if (trim != 6'(code)) fail($sformatf("code %0d", trim));
      if (cmp_en !== 1'b0) fail("cmp_en still high after done");
      repeat (4) @(posedge clk);
      if (done !== 1'b1 || trim != 6'(code) || decisions != 6) fail("code not held after done");
    end
  endtask

  initial begin
    foreach (targets[i]) search(targets[i]);
    $display("gate_failures = %0d", failures);
    $finish;
  end

endmodule
