// One-shot 6-bit successive-approximation search of the input trim code after reset.
module sar_cal #(
  parameter int WAIT_CYCLES = 32  // counted falling edges before cmp_en, covers bias and CMFB settling
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [5:0] trim,
  output logic       cmp_en,
  output logic       done
);

  localparam int COUNT_BITS = (WAIT_CYCLES > 1) ? $clog2(WAIT_CYCLES) : 1;
  localparam logic [COUNT_BITS-1:0] LAST_COUNT = COUNT_BITS'(WAIT_CYCLES - 1);

  logic [1:0]            reset_sync;
  logic                  run;
  logic [COUNT_BITS-1:0] count;
  logic [5:0]            trial;  // one-hot bit under decision

  // RESET RELEASE
  // Reset asserts at once, and its release reaches the search through two falling-edge
  // flops. Until then run is low and every state flop takes its reset value again, so a
  // release close to a clock edge cannot disturb the state.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign run = reset_sync[1];

  // SETTLING WAIT
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)                            count <= '0;
    else if (run && count != LAST_COUNT)   count <= count + 1'b1;
  end

  // SEARCH
  // Trim and cmp_en change on the falling edge, while the comparator is in reset,
  // so the DAC and the TIA settle through the low half-period before the next decision.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim   <= 6'b100000;
      trial  <= 6'b100000;
      cmp_en <= 1'b0;
      done   <= 1'b0;
    end else if (cmp_en) begin
      trim  <= (cmp ? trim : trim & ~trial) | (trial >> 1);
      trial <= trial >> 1;
      if (trial[0]) begin
        cmp_en <= 1'b0;
        done   <= 1'b1;
      end
    end else if (run && !done && count == LAST_COUNT) begin
      cmp_en <= 1'b1;
    end
  end

endmodule
