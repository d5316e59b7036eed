// Divided clock Gray counter

module pll_gray_counter (
  input  logic       div_clk,
  input  logic       rst_n,
  output logic [7:0] gray
);

  logic [7:0] binary;
  logic [7:0] binary_next;

  assign binary_next = binary + 8'd1;

  // Register the Gray code itself so that only one bit moves per edge
  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      binary <= '0;
      gray <= '0;
    end else begin
      binary <= binary_next;
      gray <= binary_next ^ (binary_next >> 1);
    end
  end

endmodule
