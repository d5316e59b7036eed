// Quiet detector for the frequency loop

module pll_handoff_monitor #(
  parameter int QUIET_CYCLES = 64
) (
  input  logic clk,
  input  logic rst_n,
  input  logic active,
  input  logic seen,
  input  logic clearing,
  output logic quiet,
  output logic in_zone,
  output logic settled
);

  logic [6:0] run;
  logic [1:0] cleared;
  logic       blind;

  assign quiet = run == 7'(QUIET_CYCLES);
  assign in_zone = run != '0;
  assign settled = run >= 7'(QUIET_CYCLES / 2);

  // Skip the samples taken while the catcher was held clear, two cycles back
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cleared <= '1;
    end else begin
      cleared <= {cleared[0], clearing};
    end
  end

  assign blind = cleared[1];

  // Count cycles since the catcher last reported a pulse
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run <= '0;
    end else if (!active || seen || blind) begin
      run <= '0;
    end else if (!quiet) begin
      run <= run + 7'd1;
    end
  end

endmodule
