// Loop sequencer

module pll_sequencer #(
  parameter int PRESET_CYCLES = 64,
  parameter int ACQUIRE_ATTEMPTS = 4,
  parameter int FLL_TIMEOUT = gain_table::FLL_TIMEOUT_CYCLES,
  parameter int RELOCK_TIMEOUT = gain_table::RELOCK_TIMEOUT_CYCLES,
  parameter int MAX_GEAR = 5,
  parameter int SHIFT_WINDOWS = 6
) (
  input  logic       clk,
  input  logic       rst_n,

  // Settings
  input  logic       enable,
  input  logic       standby,
  input  logic       restart,
  input  logic       ratio12,
  input  logic       band_override,
  input  logic       gain_override,
  input  logic [2:0] override_band,
  input  logic [2:0] override_gain,

  // Frequency count and band search
  input  logic [7:0] count,
  input  logic       count_valid,
  input  logic [2:0] search_band,
  input  logic [2:0] search_best,
  input  logic       search_done,
  output logic       search_start,
  output logic       window_restart,

  // Monitors
  input  logic       seen,
  input  logic       quiet,
  input  logic       in_zone,
  input  logic       settled,
  input  logic       lock_ready,
  input  logic       slip,
  input  logic       quad_wrong,
  output logic       fll_active,
  output logic       monitor_active,
  output logic       in_lock,

  // Analog controls
  output logic       bias_en,
  output logic       ring_en,
  output logic       div_en,
  output logic       preset,
  output logic       fll_en,
  output logic       sspd_en,
  output logic       nudge,
  output logic       c1_hold,
  output logic       pfd_clear,
  output logic [2:0] band,
  output logic [2:0] gain,
  output logic [1:0] fcode,

  // Status
  output logic [3:0] state,
  output logic       locked,
  output logic       calibrated,
  output logic       cal_fail,
  output logic       lost_lock_set
);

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

  localparam logic [7:0] TARGET = 8'd32;

  logic [3:0]  state_next;
  logic [3:0]  resume;
  logic [15:0] timer;
  logic        timer_clear;
  logic        search_pending;
  logic        band_stepped;
  logic        fll_extended;
  logic [2:0]  attempts;
  logic        count_fresh;
  logic [2:0]  gear;
  logic [4:0]  slot;
  logic        crossed;
  logic [2:0]  windows;
  logic        read_slow;
  logic        read_fast;
  logic        went_quiet;
  logic        restart_owed;

  logic        sampling;
  logic        preset_done;
  logic        fll_timeout;
  logic        relock_timeout;
  logic [7:0]  count_error;
  logic        count_near;
  logic        count_fast;
  logic        step_possible;
  logic        extend;
  logic        step;
  logic        step_faster;
  logic        cold_start;
  logic [2:0]  band_next;
  logic [2:0]  table_gain;
  logic [1:0]  table_fcode;
  logic [4:0]  gear_mask;
  logic        shift_down;
  logic        pump_slot;

  // Sequencer conditions
  assign sampling = state == ACQUIRE || state == LOCKED || state == RELOCK || state == WAKE;
  assign preset_done = timer == 16'(PRESET_CYCLES - 1);
  assign fll_timeout = timer == 16'(FLL_TIMEOUT - 1);
  assign relock_timeout = timer == 16'(RELOCK_TIMEOUT - 1);

  assign count_fast = count > TARGET;
  assign count_error = count_fast ? count - TARGET : TARGET - count;
  assign count_near = count_error <= 8'd1;

  // Gate the FLL pump to one period in 2^gear
  assign gear_mask = 5'((6'd1 << gear) - 6'd1);
  assign pump_slot = (slot & gear_mask) == '0;

  // Shift down while the count is on target but the divided edge has never entered the dead zone.
  // An overdamped FLL (high Kvco/N) creeps up to the edge of the dead zone from outside and parks
  // there with a pulse just past the zone every period, so it never goes quiet; a gated pump has
  // less damping, and the edge overshoots into the zone.
  assign shift_down = state == FLL && count_valid && count_near && !crossed && !in_zone
                   && windows >= 3'(SHIFT_WINDOWS - 1) && gear != 3'(MAX_GEAR);

  // Step towards the count error, once, and only inside the bank, when every window of the
  // attempt read on one side of the target and the PFD never went quiet. A window that reads the
  // target itself sides with neither, so an FLL pinned one count short still steps.
  assign step_faster = read_slow;
  assign step_possible = !band_override && !band_stepped && !went_quiet && read_slow != read_fast
                      && (step_faster ? band != 3'd0 : band != 3'd7);

  // Next state
  always_comb begin
    state_next = state;
    extend = 1'b0;
    step = 1'b0;

    case (state)
      OFF: begin
        state_next = PRESET;
      end

      PRESET: begin
        if (preset_done) begin
          state_next = search_pending && !band_override ? SEARCH : FLL;
        end
      end

      SEARCH: begin
        if (search_done) begin
          state_next = FLL;
        end
      end

      FLL: begin
        if (quiet && count_fresh && count_near) begin
          state_next = ACQUIRE;
        end else if (fll_timeout) begin
          if (step_possible) begin
            step = 1'b1;
            state_next = PRESET;
          end else if (count_near && !fll_extended) begin
            extend = 1'b1;
          end else begin
            state_next = FAIL;
          end
        end
      end

      ACQUIRE, RELOCK, WAKE: begin
        if (lock_ready) begin
          state_next = LOCKED;
        end else if (relock_timeout) begin
          state_next = attempts == 3'(ACQUIRE_ATTEMPTS - 1) ? FAIL : FLL;
        end
      end

      LOCKED: begin
        if (slip) begin
          state_next = RELOCK;
        end
      end

      HOLD: begin
        state_next = STANDBY;
      end

      STANDBY: begin
        if (!standby) begin
          state_next = restart_owed ? PRESET : resume;
        end
      end

      // Stay failed until a restart
      FAIL: begin
        state_next = FAIL;
      end

      default: begin
        state_next = OFF;
      end
    endcase

    // Enter standby from every state; a restart asked for meanwhile waits for the exit
    if (restart) begin
      state_next = PRESET;
    end
    if (standby) begin
      state_next = state == HOLD || state == STANDBY ? STANDBY : HOLD;
      step = 1'b0;
      extend = 1'b0;
    end
    if (!enable) begin
      state_next = OFF;
    end
  end

  assign cold_start = state_next == PRESET && (state == OFF || restart || restart_owed);
  assign timer_clear = state_next != state || extend || cold_start;
  assign search_start = state == PRESET && state_next == SEARCH;
  assign window_restart = state_next == FLL && state != FLL;
  assign lost_lock_set = state == LOCKED && state_next == RELOCK;
  assign fll_active = state == FLL;
  assign monitor_active = sampling;
  assign in_lock = state == LOCKED;

  // Band in use
  always_comb begin
    band_next = band;
    if (cold_start) begin
      band_next = band_override ? override_band : 3'd4;
    end else if (step) begin
      band_next = step_faster ? band - 3'd1 : band + 3'd1;
    end else if (state == SEARCH) begin
      band_next = search_done ? search_best : search_band;
    end
  end

  assign table_gain = ratio12 ? gain_table::GAIN_RATIO12[3 * band_next +: 3]
                                : gain_table::GAIN_RATIO8[3 * band_next +: 3];

  // FLL pump current from its own column of the table, by band and ratio, never overridden
  assign table_fcode = ratio12 ? gain_table::FCODE_RATIO12[2 * band_next +: 2]
                                 : gain_table::FCODE_RATIO8[2 * band_next +: 2];

  // State, timer and flags
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= OFF;
      resume <= FLL;
      timer <= '0;
      search_pending <= 1'b0;
      band_stepped <= 1'b0;
      fll_extended <= 1'b0;
      attempts <= '0;
      count_fresh <= 1'b0;
      gear <= '0;
      slot <= '0;
      crossed <= 1'b0;
      windows <= '0;
      read_slow <= 1'b0;
      read_fast <= 1'b0;
      went_quiet <= 1'b0;
      restart_owed <= 1'b0;
      calibrated <= 1'b0;
      cal_fail <= 1'b0;
      band <= 3'd4;
      gain <= '0;
      fcode <= '0;
    end else begin
      state <= state_next;
      band <= band_next;
      gain <= gain_override ? override_gain : table_gain;
      fcode <= table_fcode;

      if (timer_clear) begin
        timer <= '0;
      end else if (timer != '1) begin
        timer <= timer + 16'd1;
      end

      // Owe a cold start to a restart or enable that came with standby
      if (state_next == OFF || cold_start) begin
        restart_owed <= 1'b0;
      end else if (state_next == HOLD && (state == OFF || restart)) begin
        restart_owed <= 1'b1;
      end else if ((state == HOLD || state == STANDBY) && restart) begin
        restart_owed <= 1'b1;
      end

      // Fresh start
      if (state_next == OFF || cold_start) begin
        search_pending <= state_next != OFF;
        band_stepped <= 1'b0;
        fll_extended <= 1'b0;
        attempts <= '0;
        calibrated <= 1'b0;
        cal_fail <= 1'b0;
      end else begin
        if (state == SEARCH && search_done) begin
          search_pending <= 1'b0;
        end
        if (step) begin
          band_stepped <= 1'b1;
          fll_extended <= 1'b0;
        end
        if (extend) begin
          fll_extended <= 1'b1;
        end
        if (sampling && state_next == FLL) begin
          attempts <= attempts + 3'd1;
        end
        if (state_next == LOCKED && state != LOCKED) begin
          calibrated <= 1'b1;
          band_stepped <= 1'b0;
          fll_extended <= 1'b0;
          attempts <= '0;
        end
        if (state_next == FAIL && state != FAIL && state != STANDBY) begin
          calibrated <= 1'b0;
          cal_fail <= 1'b1;
        end
      end

      // Accept only a window counted wholly inside the frequency loop
      if (window_restart) begin
        count_fresh <= 1'b0;
      end else if (state == FLL && count_valid) begin
        count_fresh <= 1'b1;
      end

      // Pump gear of the frequency loop, full gain at each entry
      if (window_restart) begin
        gear <= '0;
        slot <= '0;
        crossed <= 1'b0;
        windows <= '0;
        read_slow <= 1'b0;
        read_fast <= 1'b0;
        went_quiet <= 1'b0;
      end else if (state == FLL) begin
        if (count_valid && windows != '1) begin
          windows <= windows + 3'd1;
        end

        // Sides of the target read in this attempt
        if (count_valid && count < TARGET) begin
          read_slow <= 1'b1;
        end
        if (count_valid && count_fast) begin
          read_fast <= 1'b1;
        end
        if (quiet) begin
          went_quiet <= 1'b1;
        end
        slot <= shift_down ? '0 : slot + 5'd1;
        if (shift_down) begin
          gear <= gear + 3'd1;
        end
        if (in_zone) begin
          crossed <= 1'b1;
        end
      end

      // Choose where standby returns
      if (state_next == HOLD && state != HOLD) begin
        if (state == OFF || state == PRESET || state == SEARCH || restart || restart_owed) begin
          resume <= PRESET;
        end else if (state == FAIL) begin
          resume <= FAIL;
        end else if (state == FLL || !calibrated) begin
          resume <= FLL;
        end else begin
          resume <= WAKE;
        end
      end
    end
  end

  // Analog controls, registered so that each change lands on one reference edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bias_en <= 1'b0;
      ring_en <= 1'b0;
      div_en <= 1'b0;
      preset <= 1'b1;
      fll_en <= 1'b0;
      sspd_en <= 1'b0;
      nudge <= 1'b0;
      c1_hold <= 1'b0;
      pfd_clear <= 1'b1;
      locked <= 1'b0;
    end else begin
      bias_en <= 1'b0;
      ring_en <= 1'b0;
      div_en <= 1'b0;
      preset <= 1'b0;
      fll_en <= 1'b0;
      sspd_en <= 1'b0;
      nudge <= 1'b0;
      c1_hold <= 1'b0;
      pfd_clear <= 1'b1;
      locked <= state_next == LOCKED;

      case (state_next)
        OFF: begin
          preset <= 1'b1;
        end

        PRESET, SEARCH: begin
          bias_en <= 1'b1;
          ring_en <= 1'b1;
          div_en <= 1'b1;
          preset <= 1'b1;
        end

        // Clear the catcher whenever it reports a pulse. The pump runs every period again once
        // the edge has stayed inside the dead zone for half the quiet count, so the handoff edge
        // turns off a running pump as in the ungated sequence.
        FLL: begin
          bias_en <= 1'b1;
          ring_en <= 1'b1;
          div_en <= 1'b1;
          fll_en <= state != FLL || pump_slot || settled;
          pfd_clear <= state == FLL && seen;
        end

        // Push off the unstable crossing while the quadrature sign is wrong
        ACQUIRE, LOCKED, RELOCK, WAKE: begin
          bias_en <= 1'b1;
          ring_en <= 1'b1;
          sspd_en <= 1'b1;
          nudge <= sampling && quad_wrong;
        end

        // Open the hold switch a cycle before anything stops
        HOLD: begin
          bias_en <= bias_en;
          ring_en <= ring_en;
          div_en <= div_en;
          preset <= preset;
          fll_en <= fll_en;
          sspd_en <= sspd_en;
          pfd_clear <= pfd_clear;
          c1_hold <= 1'b1;
        end

        STANDBY: begin
          bias_en <= 1'b1;
          c1_hold <= 1'b1;
        end

        FAIL: begin
          bias_en <= 1'b1;
          ring_en <= 1'b1;
          div_en <= 1'b1;
          preset <= 1'b1;
        end

        default: begin
          preset <= 1'b1;
        end
      endcase
    end
  end

endmodule
