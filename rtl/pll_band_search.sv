// Binary band search

module pll_band_search #(
  parameter int SETTLE_CYCLES = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [5:0] count,
  input  logic       count_valid,
  output logic [2:0] band,
  output logic [2:0] best_band,
  output logic       window_restart,
  output logic       done
);

  localparam logic [5:0] TARGET = 6'd32;

  logic       busy;
  logic       counting;
  logic [2:0] trial_bit;
  logic [2:0] settle;
  logic [5:0] error;
  logic [5:0] best_error;
  logic [5:0] last_count;
  logic [6:0] estimate;
  logic [6:0] estimate_error;
  logic       estimate_better;
  logic       too_slow;
  logic [2:0] kept;

  assign too_slow = count < TARGET;
  assign error = too_slow ? TARGET - count : count - TARGET;

  // Extrapolate to code 0, the one code that the three windows never count
  assign estimate = {1'b0, count} + {1'b0, count} - {1'b0, last_count};
  assign estimate_error = estimate > 7'd32 ? estimate - 7'd32 : 7'd32 - estimate;
  assign estimate_better = band == 3'd1 && too_slow && count >= last_count
                        && estimate_error < {1'b0, error} && estimate_error < {1'b0, best_error};

  // Clear the trial bit when the ring is too slow, since a higher code is slower
  assign kept = too_slow ? band & ~trial_bit : band;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy <= 1'b0;
      counting <= 1'b0;
      trial_bit <= '0;
      settle <= '0;
      band <= 3'd4;
      best_band <= 3'd4;
      best_error <= '1;
      last_count <= '0;
      window_restart <= 1'b0;
      done <= 1'b0;
    end else begin
      window_restart <= 1'b0;
      done <= 1'b0;

      // Start from the middle code
      if (start) begin
        busy <= 1'b1;
        counting <= 1'b0;
        trial_bit <= 3'b100;
        settle <= '0;
        band <= 3'b100;
        best_error <= '1;

      // Let the ring and the synchroniser settle on the new code
      end else if (busy && !counting) begin
        settle <= settle + 3'd1;
        if (settle == 3'(SETTLE_CYCLES - 1)) begin
          window_restart <= 1'b1;
        end

        // Count only once the window has restarted, to skip a stale result
        if (settle == 3'(SETTLE_CYCLES)) begin
          counting <= 1'b1;
        end

      // Keep the code nearest the target, then try the next bit
      end else if (busy && count_valid) begin
        counting <= 1'b0;
        settle <= '0;
        last_count <= count;
        if (estimate_better) begin
          best_band <= 3'd0;
        end else if (error < best_error) begin
          best_error <= error;
          best_band <= band;
        end
        trial_bit <= trial_bit >> 1;
        if (trial_bit == 3'b001) begin
          busy <= 1'b0;
          done <= 1'b1;
        end else begin
          band <= kept | (trial_bit >> 1);
        end
      end
    end
  end

endmodule
