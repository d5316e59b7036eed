// Reset test of the control logic

`timescale 1ns / 1ps

module reset_test;

  localparam int STATES = 11;
  localparam int STATE_WAIT_CYCLES = 6000;
  localparam int RESET_CHECKS = 8;

  // State codes of the sequencer
  localparam logic [3:0] OFF     = 4'd0;
  localparam logic [3:0] PRESET  = 4'd1;
  localparam logic [3:0] SEARCH  = 4'd2;
  localparam logic [3:0] FLL     = 4'd3;
  localparam logic [3:0] ACQUIRE = 4'd4;
  localparam logic [3:0] LOCKED  = 4'd5;
  localparam logic [3:0] RELOCK  = 4'd6;
  localparam logic [3:0] HOLD    = 4'd7;
  localparam logic [3:0] STANDBY = 4'd8;
  localparam logic [3:0] WAKE    = 4'd9;
  localparam logic [3:0] FAIL    = 4'd10;

  logic       clk = 1'b0;
  logic       rst_n;
  logic [1:0] cfg_addr = 2'd2;
  logic [7:0] cfg_wdata = '0;
  logic       cfg_write = 1'b0;
  logic [7:0] cfg_rdata;
  logic       div_clk = 1'b0;
  logic       seen = 1'b0;
  logic       quad = 1'b0;
  logic       inwin = 1'b0;

  logic       bias_en;
  logic       ring_en;
  logic       div_en;
  logic       ratio12;
  logic [2:0] band;
  logic [2:0] gain;
  logic [1:0] fcode;
  logic       preset;
  logic       fll_en;
  logic       sspd_en;
  logic       nudge;
  logic       c1_hold;
  logic       pfd_clear;
  logic       locked;

  real        div_half_period = 10.0;
  int         unknowns = 0;
  int         value_errors = 0;
  int         missed = 0;

  pll_ctrl dut (.*);

  // Reference clock, 50 MHz
  always #10 clk = ~clk;

  // Divided clock, stopped while the divider is held
  always begin
    #(div_half_period);
    div_clk = div_en && ring_en ? ~div_clk : 1'b0;
  end

  wire [25:0] outputs = {bias_en, ring_en, div_en, ratio12, band, gain, fcode, preset, fll_en,
                         sspd_en, nudge, c1_hold, pfd_clear, locked, cfg_rdata};

  // Count unknown output bits
  task automatic check_known(input string where);
    int bad;
    bad = 0;
    for (int i = 0; i < $bits(outputs); i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        bad++;
      end
    end
    if (bad != 0) begin
      $display("reset test: %0d unknown output bits %s: %b", bad, where, outputs);
    end
    unknowns += bad;
  endtask

  // Compare the held outputs with their reset values
  task automatic check_reset_values(input string where);
    if (bias_en !== 1'b0 || ring_en !== 1'b0 || div_en !== 1'b0 || fll_en !== 1'b0
        || sspd_en !== 1'b0 || nudge !== 1'b0 || c1_hold !== 1'b0 || locked !== 1'b0
        || preset !== 1'b1 || pfd_clear !== 1'b1 || ratio12 !== 1'b0) begin
      $display("reset test: wrong reset value %s: %b", where, outputs);
      value_errors++;
    end
  endtask

  task automatic write_register(input logic [1:0] address, input logic [7:0] data);
    @(negedge clk);
    cfg_addr = address;
    cfg_wdata = data;
    cfg_write = 1'b1;
    @(negedge clk);
    cfg_write = 1'b0;
    cfg_addr = 2'd2;
  endtask

  // Wait for a sequencer state, driving the inputs that lead to it
  task automatic reach(input logic [3:0] target, output bit reached);
    reached = 0;
    for (int cycle = 0; cycle < STATE_WAIT_CYCLES && !reached; cycle++) begin
      @(negedge clk);
      if (dut.sequencer.state == target) begin
        reached = 1;
      end
    end
  endtask

  task automatic drive_to(input logic [3:0] target, output bit reached);
    bit step;

    // Start
    seen = 1'b0;
    quad = 1'b0;
    inwin = 1'b0;
    div_half_period = 10.0;
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    if (target == OFF) begin
      reached = dut.sequencer.state == OFF;
      return;
    end
    write_register(2'd0, 8'h03);

    // Preset and search
    if (target == PRESET || target == SEARCH) begin
      reach(target, reached);
      return;
    end

    // Frequency loop that never goes quiet
    if (target == FAIL) begin
      div_half_period = 20.0;
      seen = 1'b1;
      reach(FAIL, reached);
      return;
    end
    seen = 1'b1;
    reach(FLL, step);
    if (target == FLL || !step) begin
      reached = step;
      return;
    end

    // Quiet detector, then sampling
    seen = 1'b0;
    reach(ACQUIRE, step);
    if (target == ACQUIRE || !step) begin
      reached = step;
      return;
    end
    quad = 1'b1;
    inwin = 1'b1;
    reach(LOCKED, step);
    if (target == LOCKED || !step) begin
      reached = step;
      return;
    end

    // Slip
    if (target == RELOCK) begin
      quad = 1'b0;
      reach(RELOCK, reached);
      return;
    end

    // Standby entry and exit
    write_register(2'd0, 8'h07);
    if (target == HOLD) begin
      reach(HOLD, reached);
      return;
    end
    reach(STANDBY, step);
    if (target == STANDBY || !step) begin
      reached = step;
      return;
    end
    write_register(2'd0, 8'h03);
    reach(WAKE, reached);
  endtask

  // Reset in every state, at a different point of the cycle each time
  initial begin
    bit reached;

    // Power up in reset
    rst_n = 1'b0;
    #3;
    check_known("at the start of reset");
    for (int state = 0; state < STATES; state++) begin
      drive_to(4'(state), reached);
      if (!reached) begin
        $display("reset test: state %0d not reached", state);
        missed++;
      end
      #(1.3 * (state + 1));
      rst_n = 1'b0;
      #0.5;
      check_known($sformatf("0.5 ns into reset from state %0d", state));
      check_reset_values($sformatf("0.5 ns into reset from state %0d", state));
      for (int check = 0; check < RESET_CHECKS; check++) begin
        #7.3;
        check_known($sformatf("in reset from state %0d", state));
      end
      check_reset_values($sformatf("in reset from state %0d", state));
      rst_n = 1'b1;
      repeat (20) begin
        #3.1;
        check_known($sformatf("after reset from state %0d", state));
      end
      $display("reset test: state %0d done", state);
      rst_n = 1'b0;
      #1;
    end
    $display("reset_unknowns = %0d", unknowns);
    $display("reset_value_errors = %0d", value_errors);
    $display("reset_states_missed = %0d", missed);
    $finish;
  end

endmodule
