// Drives the model with clean inputs, or breaks one of them, for the model's input tests.
`timescale 1ps/1fs

module model_inputs_tb #(
  parameter int OPEN        = 0,       // 1 leaves iin unconnected, 2 leaves swap unconnected
  parameter int KNOWN_BY_PS = 50_000   // within the run, so an input never known stops the model
);

  real        iin = 0.0;
  logic       clk = 1'b0;
  logic       cmp_en = 1'b0;
  logic       swap = 1'b0;
  logic [5:0] trim = 6'd32;
  real        vout;
  logic       cmp;

  generate
    if (OPEN == 1) begin : model
      grunion_rx_model #(.STEP_PS(100), .KNOWN_BY_PS(KNOWN_BY_PS)) dut (
        .clk(clk), .cmp_en(cmp_en), .swap(swap), .trim(trim), .vout(vout), .cmp(cmp));
    end else if (OPEN == 2) begin : model
      grunion_rx_model #(.STEP_PS(100), .KNOWN_BY_PS(KNOWN_BY_PS)) dut (
        .iin(iin), .clk(clk), .cmp_en(cmp_en), .trim(trim), .vout(vout), .cmp(cmp));
    end else begin : model
      grunion_rx_model #(.STEP_PS(100), .KNOWN_BY_PS(KNOWN_BY_PS)) dut (
        .iin(iin), .clk(clk), .cmp_en(cmp_en), .swap(swap), .trim(trim), .vout(vout), .cmp(cmp));
    end
  endgenerate

  // One decision with the clock, read in the low phase
  task automatic decide(input logic crossed);
    swap = crossed;
    #10_000 clk = 1'b1;
    #10_000 clk = 1'b0;
    #1_000 $display("cmp_swap%0d = %0d", crossed, cmp);
  endtask

  initial begin
    reg [8*16-1:0] broken;  // Icarus branches on a string wrongly
    real current, offset, offset_swap;
    if (!$value$plusargs("break=%s", broken)) broken = 0;
    if (!$value$plusargs("iin=%f", current)) current = 0.0;
    if (broken == "trim_start") trim = 6'bxxxxxx;
    #1;
    if ($value$plusargs("offset=%f", offset)) model.dut.cmp_offset = offset;
    if ($value$plusargs("offset_swap=%f", offset_swap)) model.dut.cmp_offset_swap = offset_swap;
    iin = current;
    cmp_en = 1'b1;
    #100_000;
    $display("vout = %.6e", vout);
    decide(1'b0);
    decide(1'b1);

    case (broken)
      0, "trim_start": ;
      "trim":     trim = 6'b10x000;
      "iin_nan":  iin = $bitstoreal(64'h7ff8_0000_0000_0000);
      "iin_inf":  iin = 1.0 / 0.0;
      "clk":      clk = 1'bx;
      "cmp_en":   cmp_en = 1'bz;
      "swap":     swap = 1'bx;
      default:    $fatal(1, "model_inputs_tb: no such break %0s", broken);
    endcase
    #2_000;
    $display("ran = 1");
    $finish;
  end

endmodule
