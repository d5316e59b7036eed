// Window count of the divided clock

module pll_frequency_counter (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [7:0] gray,
  input  logic       restart,
  output logic [7:0] count,
  output logic       count_valid
);

  logic [7:0] gray_sync;
  logic [7:0] binary;
  logic [7:0] baseline;
  logic [4:0] cycle;

  // Sample the Gray code
  pll_sync #(.WIDTH(8)) gray_synchroniser (
    .clk     (clk),
    .rst_n   (rst_n),
    .async_in(gray),
    .sync_out(gray_sync)
  );

  // Convert to binary
  for (genvar bit_index = 0; bit_index < 8; bit_index++) begin : gray_to_binary
    assign binary[bit_index] = ^gray_sync[7:bit_index];
  end

  // Count edges over 32 reference cycles
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      baseline <= '0;
      cycle <= '0;
      count <= '0;
      count_valid <= 1'b0;
    end else if (restart) begin
      baseline <= binary;
      cycle <= '0;
      count_valid <= 1'b0;
    end else begin
      cycle <= cycle + 5'd1;
      count_valid <= 1'b0;
      if (cycle == 5'd31) begin
        count <= binary - baseline;
        baseline <= binary;
        count_valid <= 1'b1;
      end
    end
  end

endmodule
