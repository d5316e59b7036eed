// Binary band search

module pll_band_search #(
  parameter int SETTLE_CYCLES = 4,
  parameter int WINDOWS = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [7:0] count,
  input  logic       count_valid,
  output logic [2:0] band,
  output logic [2:0] best_band,
  output logic       window_restart,
  output logic       done
);

  localparam logic [9:0] TARGET = 10'(32 * WINDOWS);

  // A band read slow loses a near tie by one count a window, because the preset level sits near
  // the top of every band and a slow band seldom reaches the target
  localparam logic [10:0] SLOW_PENALTY = 11'(WINDOWS);

  logic        busy;
  logic        counting;
  logic [2:0]  trial_bit;
  logic [2:0]  settle;
  logic [1:0]  window;
  logic [9:0]  partial;
  logic [9:0]  total;
  logic [9:0]  last_total;
  logic [9:0]  error;
  logic [10:0] score;
  logic [10:0] best_score;
  logic [11:0] estimate;
  logic [11:0] estimate_error;
  logic [12:0] estimate_score;
  logic        estimate_better;
  logic        too_slow;
  logic        trial_done;
  logic [2:0]  kept;

  // Sum the windows of one trial
  assign total = partial + {2'b00, count};
  assign trial_done = busy && counting && count_valid && window == 2'(WINDOWS - 1);

  assign too_slow = total < TARGET;
  assign error = too_slow ? TARGET - total : total - TARGET;
  assign score = {1'b0, error} + (too_slow ? SLOW_PENALTY : 11'd0);

  // Extrapolate to code 0, the one code that the three trials never count
  assign estimate = {2'b00, total} + {2'b00, total} - {2'b00, last_total};
  assign estimate_error = estimate > 12'(TARGET) ? estimate - 12'(TARGET) : 12'(TARGET) - estimate;
  assign estimate_score = {1'b0, estimate_error} + (estimate < 12'(TARGET) ? 13'(SLOW_PENALTY) : 13'd0);
  assign estimate_better = band == 3'd1 && too_slow && total >= last_total
                        && estimate_score < {2'b00, score} && estimate_score < {2'b00, best_score};

  // Clear the trial bit when the ring is too slow, since a higher code is slower
  assign kept = too_slow ? band & ~trial_bit : band;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy <= 1'b0;
      counting <= 1'b0;
      trial_bit <= '0;
      settle <= '0;
      window <= '0;
      partial <= '0;
      band <= 3'd4;
      best_band <= 3'd4;
      best_score <= '1;
      last_total <= '0;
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
        window <= '0;
        partial <= '0;
        band <= 3'b100;
        best_score <= '1;

      // Let the ring and the synchroniser settle on the new code
      end else if (busy && !counting) begin
        settle <= settle + 3'd1;
        if (settle == 3'(SETTLE_CYCLES - 1)) begin
          window_restart <= 1'b1;
        end

        // Count only once the window has restarted, to skip a stale result
        if (settle == 3'(SETTLE_CYCLES)) begin
          counting <= 1'b1;
          window <= '0;
          partial <= '0;
        end

      // Add up the windows of the trial
      end else if (busy && count_valid && !trial_done) begin
        window <= window + 2'd1;
        partial <= total;

      // Keep the code nearest the target, then try the next bit
      end else if (trial_done) begin
        counting <= 1'b0;
        settle <= '0;
        last_total <= total;
        if (estimate_better) begin
          best_band <= 3'd0;
        end else if (score < best_score) begin
          best_score <= score;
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
