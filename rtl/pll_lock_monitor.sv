// Lock and slip monitor

module pll_lock_monitor #(
  // Claim lock only after 128 good samples. A loop of low bandwidth can still ring through the
  // window for about 100 periods after its first 64, with its mean frequency well beyond 2 ppm.
  parameter int LOCK_CYCLES = 128,
  parameter int BLANK_CYCLES = 3
) (
  input  logic clk,
  input  logic rst_n,
  input  logic active,
  input  logic in_lock,
  input  logic quad,
  input  logic inwin,
  output logic lock_ready,
  output logic slip,
  output logic quad_wrong
);

  logic [1:0] blank;
  logic [7:0] run;
  logic       valid;
  logic       wrong_before;
  logic       good;

  // Skip the samples still in the synchronisers from before the detector ran
  assign valid = active && (blank == 2'(BLANK_CYCLES));

  assign good = quad && inwin;
  assign quad_wrong = valid && !quad;
  assign lock_ready = run == 8'(LOCK_CYCLES);

  // Two wrong quadrature samples in a row are a slip
  assign slip = in_lock && quad_wrong && wrong_before;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      blank <= '0;
      run <= '0;
      wrong_before <= 1'b0;
    end else begin
      if (!active) begin
        blank <= '0;
      end else if (!valid) begin
        blank <= blank + 2'd1;
      end

      // Count consecutive good samples up to the lock length
      if (!valid || !good) begin
        run <= '0;
      end else if (!lock_ready) begin
        run <= run + 8'd1;
      end

      wrong_before <= quad_wrong;
    end
  end

endmodule
