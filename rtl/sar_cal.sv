// One-shot 6-bit successive-approximation search of the input trim code after reset.
module sar_cal #(
  parameter int WAIT_CYCLES      = 32,  // counted falling edges before cmp_en, covers bias and CMFB settling
  parameter int SWAP_WAIT_CYCLES = 4    // falling edges with cmp_en low between the two searches
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  input  logic       cal_swap,  // static, 1 runs a second search with the comparator inputs swapped
  output logic [5:0] trim,
  output logic       cmp_en,
  output logic       swap,
  output logic       done
);

  localparam int LONGEST    = (WAIT_CYCLES > SWAP_WAIT_CYCLES) ? WAIT_CYCLES : SWAP_WAIT_CYCLES;
  localparam int COUNT_BITS = (LONGEST > 1) ? $clog2(LONGEST) : 1;
  localparam logic [COUNT_BITS-1:0] WAIT_LAST = COUNT_BITS'(WAIT_CYCLES - 1);
  localparam logic [COUNT_BITS-1:0] SWAP_LAST = COUNT_BITS'(SWAP_WAIT_CYCLES - 1);
  localparam logic [5:0] RESET_CODE = 6'b100000;

  typedef enum logic [2:0] {SETTLE, SEARCH, SWAP_SETTLE, SEARCH_SWAPPED, FINISHED} phase_t;

  logic [1:0]            reset_sync;
  logic                  run;
  phase_t                phase;
  logic [COUNT_BITS-1:0] count;
  logic [5:0]            trial;   // one-hot bit under decision
  logic [5:0]            code_a;  // result of the first search
  logic                  keep;
  logic [5:0]            kept;
  logic [5:0]            mean_kept;
  logic [5:0]            mean_cleared;

  // RESET RELEASE
  // Reset asserts at once, and its release reaches the search through two falling-edge
  // flops. Until then run is low and every state flop holds its reset value, so a release
  // close to a clock edge cannot disturb the state.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign run = reset_sync[1];

  // DECISION
  // With the inputs swapped the comparator sees -vout, so its decision is inverted. Its own
  // offset then moves the second trip point the other way, and the mean of the two codes
  // cancels it.
  assign keep = (phase == SEARCH_SWAPPED) ? ~cmp : cmp;
  assign kept = keep ? trim : trim & ~trial;

  // ROUNDED MEAN
  // Each search ends on the floor of its trip point, half a code low on average, so one is
  // added before halving. When the corrected mean falls between two codes it is truncated,
  // which leaves at most one LSB either way. Both candidates are summed from flops, so the
  // comparator's decision, which arrives late in the cycle, only selects one of them.
  assign mean_kept    = 6'((7'(code_a) + 7'(trim) + 7'd1) >> 1);
  assign mean_cleared = 6'((7'(code_a) + 7'(trim & ~trial) + 7'd1) >> 1);

  // SEARCH
  // Trim, swap and cmp_en change on the falling edge, while the comparator is in reset,
  // so the DAC and the TIA settle through the low half-period before the next decision.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase  <= SETTLE;
      count  <= '0;
      trim   <= RESET_CODE;
      trial  <= RESET_CODE;
      code_a <= RESET_CODE;
      cmp_en <= 1'b0;
      swap   <= 1'b0;
      done   <= 1'b0;
    end else if (run) begin
      case (phase)
        SETTLE:
          if (count == WAIT_LAST) begin
            cmp_en <= 1'b1;
            phase  <= SEARCH;
          end else begin
            count <= count + 1'b1;
          end

        SEARCH, SEARCH_SWAPPED: begin
          trim  <= kept | (trial >> 1);
          trial <= trial >> 1;
          if (trial[0]) begin
            cmp_en <= 1'b0;
            if (phase == SEARCH && cal_swap) begin
              code_a <= kept;
              trim   <= RESET_CODE;
              trial  <= RESET_CODE;
              swap   <= 1'b1;
              count  <= '0;
              phase  <= SWAP_SETTLE;
            end else begin
              if (phase == SEARCH_SWAPPED) trim <= keep ? mean_kept : mean_cleared;
              swap  <= 1'b0;
              done  <= 1'b1;
              phase <= FINISHED;
            end
          end
        end

        SWAP_SETTLE:
          if (count == SWAP_LAST) begin
            cmp_en <= 1'b1;
            phase  <= SEARCH_SWAPPED;
          end else begin
            count <= count + 1'b1;
          end

        default: ;
      endcase
    end
  end

endmodule
