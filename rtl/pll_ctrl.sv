// Clock source control logic

module pll_ctrl (
  input  logic       clk,
  input  logic       rst_n,

  // Register port
  input  logic [1:0] cfg_addr,
  input  logic [7:0] cfg_wdata,
  input  logic       cfg_write,
  output logic [7:0] cfg_rdata,

  // From the core
  input  logic       div_clk,
  input  logic       seen,
  input  logic       quad,
  input  logic       inwin,

  // To the core
  output logic       bias_en,
  output logic       ring_en,
  output logic       div_en,
  output logic       ratio12,
  output logic [2:0] band,
  output logic [2:0] gain,
  output logic [1:0] fcode,
  output logic       preset,
  output logic       fll_en,
  output logic       sspd_en,
  output logic       nudge,
  output logic       c1_hold,
  output logic       pfd_clear,
  output logic       locked
);

  logic       rst_sync_n;
  logic [7:0] gray;
  logic [7:0] count;
  logic       count_valid;
  logic       seen_sync;
  logic       quad_sync;
  logic       inwin_sync;

  logic       enable;
  logic       standby;
  logic       band_override;
  logic       gain_override;
  logic [2:0] override_band;
  logic [2:0] override_gain;
  logic       lost_lock;
  logic       restart;

  logic [2:0] search_band;
  logic [2:0] search_best;
  logic       search_start;
  logic       search_restart;
  logic       search_done;
  logic       sequence_restart;

  logic       quiet;
  logic       in_zone;
  logic       settled;
  logic       fll_active;
  logic       monitor_active;
  logic       in_lock;
  logic       lock_ready;
  logic       slip;
  logic       quad_wrong;

  logic [3:0] state;
  logic       calibrated;
  logic       cal_fail;
  logic       lost_lock_set;

  // Reset
  pll_reset_sync reset_synchroniser (
    .clk       (clk),
    .rst_n     (rst_n),
    .rst_sync_n(rst_sync_n)
  );

  // Detector inputs
  pll_sync #(.WIDTH(3)) input_synchroniser (
    .clk     (clk),
    .rst_n   (rst_sync_n),
    .async_in({seen, quad, inwin}),
    .sync_out({seen_sync, quad_sync, inwin_sync})
  );

  // Frequency count
  pll_gray_counter gray_counter (
    .div_clk(div_clk),
    .rst_n  (rst_sync_n),
    .gray   (gray)
  );

  pll_frequency_counter frequency_counter (
    .clk        (clk),
    .rst_n      (rst_sync_n),
    .gray       (gray),
    .restart    (search_restart || sequence_restart),
    .count      (count),
    .count_valid(count_valid)
  );

  // Band search
  pll_band_search band_search (
    .clk           (clk),
    .rst_n         (rst_sync_n),
    .start         (search_start),
    .count         (count),
    .count_valid   (count_valid),
    .band          (search_band),
    .best_band     (search_best),
    .window_restart(search_restart),
    .done          (search_done)
  );

  // Monitors
  pll_handoff_monitor handoff_monitor (
    .clk     (clk),
    .rst_n   (rst_sync_n),
    .active  (fll_active),
    .seen    (seen_sync),
    .clearing(pfd_clear),
    .quiet   (quiet),
    .in_zone (in_zone),
    .settled (settled)
  );

  pll_lock_monitor lock_monitor (
    .clk       (clk),
    .rst_n     (rst_sync_n),
    .active    (monitor_active),
    .in_lock   (in_lock),
    .quad      (quad_sync),
    .inwin     (inwin_sync),
    .lock_ready(lock_ready),
    .slip      (slip),
    .quad_wrong(quad_wrong)
  );

  // Sequencer
  pll_sequencer sequencer (
    .clk           (clk),
    .rst_n         (rst_sync_n),
    .enable        (enable),
    .standby       (standby),
    .restart       (restart),
    .ratio12       (ratio12),
    .band_override (band_override),
    .gain_override (gain_override),
    .override_band (override_band),
    .override_gain (override_gain),
    .count         (count),
    .count_valid   (count_valid),
    .search_band   (search_band),
    .search_best   (search_best),
    .search_done   (search_done),
    .search_start  (search_start),
    .window_restart(sequence_restart),
    .seen          (seen_sync),
    .quiet         (quiet),
    .in_zone       (in_zone),
    .settled       (settled),
    .lock_ready    (lock_ready),
    .slip          (slip),
    .quad_wrong    (quad_wrong),
    .fll_active    (fll_active),
    .monitor_active(monitor_active),
    .in_lock       (in_lock),
    .bias_en       (bias_en),
    .ring_en       (ring_en),
    .div_en        (div_en),
    .preset        (preset),
    .fll_en        (fll_en),
    .sspd_en       (sspd_en),
    .nudge         (nudge),
    .c1_hold       (c1_hold),
    .pfd_clear     (pfd_clear),
    .band          (band),
    .gain          (gain),
    .fcode         (fcode),
    .state         (state),
    .locked        (locked),
    .calibrated    (calibrated),
    .cal_fail      (cal_fail),
    .lost_lock_set (lost_lock_set)
  );

  // Registers
  pll_registers registers (
    .clk          (clk),
    .rst_n        (rst_sync_n),
    .cfg_addr     (cfg_addr),
    .cfg_wdata    (cfg_wdata),
    .cfg_write    (cfg_write),
    .cfg_rdata    (cfg_rdata),
    .locked       (locked),
    .calibrated   (calibrated),
    .cal_fail     (cal_fail),
    .lost_lock_set(lost_lock_set),
    .state        (state),
    .band_in_use  (band),
    .gain_in_use  (gain),
    .fcode_in_use (fcode),
    .count        (count),
    .enable       (enable),
    .ratio12      (ratio12),
    .standby      (standby),
    .band_override(band_override),
    .gain_override(gain_override),
    .override_band(override_band),
    .override_gain(override_gain),
    .lost_lock    (lost_lock),
    .restart      (restart)
  );

endmodule
