// Register block

module pll_registers (
  input  logic       clk,
  input  logic       rst_n,

  // Register port
  input  logic [1:0] cfg_addr,
  input  logic [7:0] cfg_wdata,
  input  logic       cfg_write,
  output logic [7:0] cfg_rdata,

  // Status from the sequencer
  input  logic       locked,
  input  logic       calibrated,
  input  logic       cal_fail,
  input  logic       lost_lock_set,
  input  logic [3:0] state,
  input  logic [2:0] band_in_use,
  input  logic [2:0] gain_in_use,
  input  logic [1:0] fcode_in_use,
  input  logic [7:0] count,

  // Settings
  output logic       enable,
  output logic       ratio12,
  output logic       standby,
  output logic       band_override,
  output logic       gain_override,
  output logic [2:0] override_band,
  output logic [2:0] override_gain,
  output logic       lost_lock,
  output logic       restart
);

  localparam logic [1:0] ADDR_CTRL = 2'd0;
  localparam logic [1:0] ADDR_BAND = 2'd1;
  localparam logic [1:0] ADDR_STATUS = 2'd2;
  localparam logic [1:0] ADDR_COUNT = 2'd3;

  logic write_ctrl;
  logic write_band;
  logic write_status;
  logic ctrl_restart;
  logic band_restart;
  logic [7:0] band_read;

  assign write_ctrl = cfg_write && cfg_addr == ADDR_CTRL;
  assign write_band = cfg_write && cfg_addr == ADDR_BAND;
  assign write_status = cfg_write && cfg_addr == ADDR_STATUS;

  // Restart only on a change of ratio or of an override in force
  assign ctrl_restart = cfg_wdata[1] != ratio12
                     || cfg_wdata[3] != band_override
                     || cfg_wdata[4] != gain_override;
  assign band_restart = (band_override && cfg_wdata[2:0] != override_band)
                     || (gain_override && cfg_wdata[6:4] != override_gain);

  // Settings
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable <= 1'b0;
      ratio12 <= 1'b0;
      standby <= 1'b0;
      band_override <= 1'b0;
      gain_override <= 1'b0;
      override_band <= '0;
      override_gain <= '0;
      restart <= 1'b0;
    end else begin
      restart <= (write_ctrl && ctrl_restart) || (write_band && band_restart);
      if (write_ctrl) begin
        enable <= cfg_wdata[0];
        ratio12 <= cfg_wdata[1];
        standby <= cfg_wdata[2];
        band_override <= cfg_wdata[3];
        gain_override <= cfg_wdata[4];
      end
      if (write_band) begin
        override_band <= cfg_wdata[2:0];
        override_gain <= cfg_wdata[6:4];
      end
    end
  end

  // Sticky loss of lock, cleared by writing one
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lost_lock <= 1'b0;
    end else if (lost_lock_set) begin
      lost_lock <= 1'b1;
    end else if (write_status && cfg_wdata[3]) begin
      lost_lock <= 1'b0;
    end
  end

  // Read back; BAND carries the FLL pump's current code in bits 7 and 3, read only
  assign band_read = {fcode_in_use[1], gain_in_use, fcode_in_use[0], band_in_use};

  always_comb begin
    case (cfg_addr)
      ADDR_CTRL:   cfg_rdata = {3'b000, gain_override, band_override, standby, ratio12, enable};
      ADDR_BAND:   cfg_rdata = band_read;
      ADDR_STATUS: cfg_rdata = {state, lost_lock, cal_fail, calibrated, locked};
      ADDR_COUNT:  cfg_rdata = count;
      default:     cfg_rdata = '0;
    endcase
  end

endmodule
