// Loop control of the abbey-strobe PLL: override start-up, bang-bang PI filter and lock detection.
`timescale 1ns/1ps
module pll_ctrl (
  input  logic        ref_clk,      // ref (a SystemVerilog keyword)
  input  logic        q4,
  input  logic        rstb,
  input  logic        early,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic        dcc_dec,      // read by the trim search, not built yet
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic        ck_mon,       // CK, for the frequency check

  // register fields
  input  logic [4:0]  n,
  input  logic        ovr_en,
  input  logic        ovr_track,
  input  logic [3:0]  ovr_band,
  input  logic [5:0]  ovr_fine,
  input  logic [6:0]  ovr_ffine,
  input  logic [5:0]  ovr_frac,
  input  logic [4:0]  r_carry,
  input  logic [2:0]  kp,
  input  logic [2:0]  m_len,
  input  logic [2:0]  ki_shift,
  input  logic [1:0]  kp_acq,
  input  logic [2:0]  m_acq,
  input  logic [2:0]  ki_acq,
  input  logic [3:0]  open_cycles,
  input  logic [2:0]  settle_run,
  input  logic [5:0]  lock_window,
  input  logic [5:0]  lock_toggles,
  input  logic [5:0]  lol_run,
  input  logic [2:0]  freq_tol,
  input  logic [2:0]  ovr_stage,

  output logic [15:0] band,
  output logic [62:0] fine,
  output logic [63:0] ffine,
  output logic        dco_en,
  output logic [2:0]  p,
  output logic [1:0]  s,
  output logic        cal,
  output logic        restart,
  output logic        lock,
  output logic        cal_fail,
  output logic [6:0]  dtrim,
  output logic        dchop
);

  localparam int TRACK = 4;                    // last gain stage
  localparam int FRAC = 6;                     // integral bits below one fine-fine unit
  localparam int ACC_W = 9 + FRAC;             // signed, integer part -256..255
  localparam int DRIFT_W = 20;
  localparam int REF_TIMEOUT = 31;             // q4 cycles without a reference edge

  typedef enum logic [2:0] {IDLE, LOAD, OPEN, RESTART, BLANK, RUN} state_t;

  function automatic logic [63:0] therm64(input int count);
    for (int i = 0; i < 64; i++) therm64[i] = (i < count);
  endfunction

  function automatic logic [62:0] therm63(input int count);
    for (int i = 0; i < 63; i++) therm63[i] = (i < count);
  endfunction

  // Toward tracking the kick falls by four a stage, capped at 16 units, and the integral gain by two.
  function automatic int stage_ki(input logic [2:0] stage_now);
    if (stage_now == 3'd0)
      return int'(ki_acq) << FRAC;
    return ((1 << FRAC) >> ki_shift) << (TRACK - int'(stage_now));
  endfunction

  function automatic int stage_kick(input logic [2:0] stage_now);
    int size;
    size = int'(kp) << (2 * (TRACK - int'(stage_now)));
    return (size > 16) ? 16 : size;
  endfunction

  function automatic int clamp(input int value, input int low, input int high);
    return (value < low) ? low : (value > high) ? high : value;
  endfunction

  // RESET SYNCHRONISERS

  logic rstb_ref, rstb_q4;

  pll_sync reset_ref (.clk(ref_clk), .rstb(rstb), .d(1'b1), .q(rstb_ref));
  pll_sync reset_q4  (.clk(q4),      .rstb(rstb), .d(1'b1), .q(rstb_q4));

  // REFERENCE DOMAIN STATE

  state_t                     state, state_n;
  logic [3:0]                 count, count_n;
  logic [15:0]                band_q, band_n;
  logic [2:0]                 p_n;
  logic [1:0]                 s_n;
  logic [5:0]                 fine_code, fine_code_n;
  logic signed [ACC_W-1:0]    acc, acc_n;
  logic [62:0]                fine_th, fine_th_n, fine_up, fine_up_n, fine_down, fine_down_n;
  logic [63:0]                ffine_th, ffine_th_n, ffine_up, ffine_up_n, ffine_down, ffine_down_n;
  logic                       dither_ok, dither_ok_n;
  logic [2:0]                 stage, stage_n;
  logic                       have_prev, have_prev_n, early_prev, early_prev_n;
  logic [5:0]                 run_len, run_len_n;
  logic [1:0]                 short_runs, short_runs_n;
  logic signed [DRIFT_W-1:0]  drift, drift_n;
  logic signed [DRIFT_W-1:0]  last_turn, last_turn_n, prev_turn, prev_turn_n;
  logic                       step_pending, step_pending_n;
  logic [5:0]                 step_wait, step_wait_n;
  logic                       lock_q, lock_n;
  logic [5:0]                 window, window_n, toggles, toggles_n;
  logic                       kick_toggle, kick_toggle_n, kick_faster, kick_faster_n;
  logic [2:0]                 kick_len, kick_len_n;
  logic                       ref_toggle;

  // CROSSINGS

  logic       ref_lost_s, lock_s;
  logic       ref_lost;
  logic       freq_ok;

  pll_sync sync_lost  (.clk(ref_clk), .rstb(rstb_ref), .d(ref_lost),     .q(ref_lost_s));

  freq_monitor monitor (
    .ref_clk, .rstb, .rstb_ref, .ck_mon, .n, .freq_tol, .freq_ok
  );

  wire [2:0] p_field = n[4:2];
  wire [1:0] s_field = n[1:0];

  // NEXT STATE

  always_comb begin
    int ki, kick, base, carry, acc_i, delta;
    logic lose_lock, changed;

    state_n       = state;
    count_n       = count;
    band_n        = band_q;
    p_n           = p_field;
    s_n           = s_field;
    fine_code_n   = fine_code;
    acc_n         = acc;
    stage_n       = stage;
    have_prev_n   = have_prev;
    early_prev_n  = early_prev;
    run_len_n     = run_len;
    short_runs_n  = short_runs;
    drift_n       = drift;
    last_turn_n   = last_turn;
    prev_turn_n   = prev_turn;
    step_pending_n = step_pending;
    step_wait_n    = step_wait;
    lock_n        = lock_q;
    window_n      = window;
    toggles_n     = toggles;
    kick_toggle_n = kick_toggle;
    kick_faster_n = kick_faster;
    kick_len_n    = kick_len;
    lose_lock     = 1'b0;
    changed       = 1'b0;
    ki            = 0;
    delta         = 0;
    acc_i         = 0;
    carry         = 0;

    // sequencer
    case (state)
      IDLE:
        if (ovr_en)
          state_n = LOAD;

      LOAD: begin
        band_n      = 16'd1 << ovr_band;
        fine_code_n = ovr_fine;
        stage_n     = ovr_track ? 3'(TRACK) : (ovr_stage > 3'(TRACK)) ? 3'(TRACK) : ovr_stage;
        acc_n       = ACC_W'({ovr_ffine, (stage_n != 3'd0) ? ovr_frac : 6'd0});
        count_n     = '0;
        state_n     = OPEN;
      end

      OPEN: begin
        count_n = count + 4'd1;
        if (count + 4'd1 >= open_cycles)
          state_n = RESTART;
      end

      RESTART: begin
        count_n = '0;
        state_n = BLANK;
      end

      // The decisions read in these two cycles compare ref with a held prescaler.
      BLANK: begin
        count_n      = count + 4'd1;
        have_prev_n  = 1'b0;
        run_len_n    = '0;
        short_runs_n = '0;
        step_pending_n = 1'b0;
        step_wait_n  = '0;
        window_n     = '0;
        toggles_n    = '0;
        if (count == 4'd1)
          state_n = RUN;
      end

      RUN: begin
        // decision runs and turning points
        changed = have_prev && early != early_prev;
        if (changed) begin
          last_turn_n  = drift;
          prev_turn_n  = last_turn;
          short_runs_n = (run_len > 6'(settle_run)) ? 2'd0 : (short_runs == 2'd3) ? short_runs : short_runs + 2'd1;
          run_len_n    = 6'd1;
          toggles_n    = (toggles == 6'd63) ? toggles : toggles + 6'd1;
        end else begin
          run_len_n = (run_len == 6'd63) ? run_len : run_len + 6'd1;
        end
        have_prev_n  = 1'b1;
        early_prev_n = early;

        // A stage is settled when its run ends short. Acquisition must first show three short
        // runs in a row, because the mean of its first overshoot is biased.
        if (stage != 3'(TRACK) && changed && run_len <= 6'(settle_run) &&
            (stage != 3'd0 || short_runs_n == 2'd3)) begin
          step_pending_n = 1'b1;
          step_wait_n    = (run_len > 6'd2) ? run_len - 6'd2 : 6'd0;
        end else if (step_wait != 6'd0) begin
          step_wait_n = step_wait - 6'd1;
        end

        // The gains step when the phase should next cross zero, which is two cycles of loop
        // latency before the flip that a repeat of the last run would bring. The integral is
        // loaded with the mean of the last peak and trough, which then stands for both.
        ki = stage_ki(stage);
        if (step_pending_n && (step_wait_n == 6'd0 || (changed && step_pending))) begin
          delta          = ((int'(last_turn_n) + int'(prev_turn_n)) >>> 1) - int'(drift);
          stage_n        = stage + 3'd1;
          last_turn_n    = drift + DRIFT_W'(delta);
          prev_turn_n    = last_turn_n;
          step_pending_n = 1'b0;
          step_wait_n    = '0;
          short_runs_n   = '0;
          window_n       = '0;
          toggles_n      = '0;
        end else begin
          delta = early ? -ki : ki;
        end
        drift_n = drift + DRIFT_W'(delta);
        acc_i   = int'(acc) + delta;

        // carry into fine when the base leaves 16..48
        if ((acc_i >>> FRAC) > 48 && fine_code != 6'd0)
          carry = -1;
        else if ((acc_i >>> FRAC) < 16 && fine_code != 6'd63)
          carry = 1;
        fine_code_n = 6'(int'(fine_code) + carry);
        acc_i       = acc_i + carry * (int'(r_carry) << FRAC);
        acc_n       = ACC_W'(clamp(acc_i, -(1 << (ACC_W - 1)), (1 << (ACC_W - 1)) - 1));

        // proportional kick, timed in the q4 domain
        kick_toggle_n = ~kick_toggle;
        kick_faster_n = ~early;
        kick_len_n    = (stage <= 3'd1) ? m_acq : m_len;

        // lock under tracking gains
        if (stage == 3'(TRACK)) begin
          if (!lock_q) begin
            window_n = window + 6'd1;
            if (window + 6'd1 >= lock_window) begin
              lock_n    = (toggles_n >= lock_toggles) && freq_ok;
              window_n  = '0;
              toggles_n = '0;
            end
          end else begin
            lose_lock = (run_len_n > lol_run) || !freq_ok || ref_lost_s;
          end
        end
        if (lose_lock) begin
          lock_n  = 1'b0;
          stage_n = 3'd0;
          state_n = RESTART;
        end
      end

      default:
        state_n = IDLE;
    endcase

    // Code lines and kick masks. The decision that steps the gains still kicks with the old
    // stage, as its direction was decided under them.
    base        = clamp(int'(acc_n) >>> FRAC, 0, 64);
    kick        = stage_kick(stage);
    fine_th_n   = therm63(int'(fine_code_n));
    ffine_th_n  = therm64(base);
    fine_up_n    = '0;
    fine_down_n  = '0;
    ffine_up_n   = '0;
    ffine_down_n = '0;
    dither_ok_n  = state_n == RUN && base + kick < 63;
    if (state_n == RUN && stage == 3'd0) begin
      fine_up_n   = therm63(clamp(int'(fine_code_n) + int'(kp_acq), 0, 63)) & ~fine_th_n;
      fine_down_n = fine_th_n & ~therm63(clamp(int'(fine_code_n) - int'(kp_acq), 0, 63));
    end else if (state_n == RUN) begin
      ffine_up_n   = therm64(clamp(base + kick, 0, 64)) & ~ffine_th_n;
      ffine_down_n = ffine_th_n & ~therm64(clamp(base - kick, 0, 64));
    end
  end

  // REFERENCE DOMAIN REGISTERS

  always_ff @(posedge ref_clk or negedge rstb_ref)
    if (!rstb_ref) begin
      state       <= IDLE;
      count       <= '0;
      band_q      <= 16'd1 << 8;
      dco_en      <= 1'b0;
      cal         <= 1'b1;
      restart     <= 1'b0;
      p           <= 3'd5;
      s           <= 2'd1;
      fine_code   <= 6'd32;
      acc         <= ACC_W'(32 << FRAC);
      fine_th     <= therm63(32);
      ffine_th    <= therm64(32);
      fine_up     <= '0;
      fine_down   <= '0;
      ffine_up    <= '0;
      ffine_down  <= '0;
      dither_ok   <= 1'b0;
      stage       <= '0;
      have_prev   <= 1'b0;
      early_prev  <= 1'b0;
      run_len     <= '0;
      short_runs  <= '0;
      drift       <= '0;
      last_turn   <= '0;
      prev_turn   <= '0;
      step_pending <= 1'b0;
      step_wait   <= '0;
      lock_q      <= 1'b0;
      window      <= '0;
      toggles     <= '0;
      kick_toggle <= 1'b0;
      kick_faster <= 1'b0;
      kick_len    <= '0;
      ref_toggle  <= 1'b0;
    end else begin
      state       <= state_n;
      count       <= count_n;
      band_q      <= band_n;
      dco_en      <= state_n != IDLE && state_n != LOAD;
      cal         <= state_n == IDLE;
      restart     <= state_n == RESTART;
      p           <= p_n;
      s           <= s_n;
      fine_code   <= fine_code_n;
      acc         <= acc_n;
      fine_th     <= fine_th_n;
      ffine_th    <= ffine_th_n;
      fine_up     <= fine_up_n;
      fine_down   <= fine_down_n;
      ffine_up    <= ffine_up_n;
      ffine_down  <= ffine_down_n;
      dither_ok   <= dither_ok_n;
      stage       <= stage_n;
      have_prev   <= have_prev_n;
      early_prev  <= early_prev_n;
      run_len     <= run_len_n;
      short_runs  <= short_runs_n;
      drift       <= drift_n;
      last_turn   <= last_turn_n;
      prev_turn   <= prev_turn_n;
      step_pending <= step_pending_n;
      step_wait   <= step_wait_n;
      lock_q      <= lock_n;
      window      <= window_n;
      toggles     <= toggles_n;
      kick_toggle <= kick_toggle_n;
      kick_faster <= kick_faster_n;
      kick_len    <= kick_len_n;
      ref_toggle  <= ~ref_toggle;
    end

  // Q4 DOMAIN

  logic       kick_s, kick_seen, kick_up, kick_down;
  logic [2:0] kick_count;
  logic       ref_s, ref_seen;
  logic [4:0] ref_timer;

  pll_sync sync_kick (.clk(q4), .rstb(rstb_q4), .d(kick_toggle), .q(kick_s));
  pll_sync sync_ref  (.clk(q4), .rstb(rstb_q4), .d(ref_toggle),  .q(ref_s));
  pll_sync sync_lock (.clk(q4), .rstb(rstb_q4), .d(lock_q),      .q(lock_s));

  // kick pulse of kick_len q4 cycles
  always_ff @(posedge q4 or negedge rstb_q4)
    if (!rstb_q4) begin
      kick_seen  <= 1'b0;
      kick_count <= '0;
      kick_up    <= 1'b0;
      kick_down  <= 1'b0;
    end else begin
      kick_seen <= kick_s;
      if (kick_s != kick_seen && kick_len != 3'd0) begin
        kick_count <= kick_len - 3'd1;
        kick_up    <= kick_faster;
        kick_down  <= ~kick_faster;
      end else if (kick_count != 3'd0) begin
        kick_count <= kick_count - 3'd1;
      end else begin
        kick_up   <= 1'b0;
        kick_down <= 1'b0;
      end
    end

  // The integral fraction is dithered onto line 63 by a first-order sigma-delta at the q4 rate.
  // Without it the period moves in whole fine-fine steps (N u / 2 of phase a cycle at worst),
  // which the tracking kick cannot hold, and the loop runs 20 to 30 cycles each way.
  logic [FRAC-1:0] fraction, sigma;
  logic            dither;

  always_ff @(posedge q4 or negedge rstb_q4)
    if (!rstb_q4) begin
      fraction <= '0;
      sigma    <= '0;
      dither   <= 1'b0;
    end else begin
      if (kick_s != kick_seen)
        fraction <= acc[FRAC-1:0];
      {dither, sigma} <= {1'b0, sigma} + {1'b0, fraction};
    end

  // The timeout stays set until the reference domain has dropped lock, because that
  // domain can only see it once ref runs again.
  always_ff @(posedge q4 or negedge rstb_q4)
    if (!rstb_q4) begin
      ref_seen  <= 1'b0;
      ref_timer <= '0;
      ref_lost  <= 1'b0;
    end else begin
      ref_seen <= ref_s;
      if (ref_s != ref_seen)
        ref_timer <= '0;
      else if (ref_timer != 5'(REF_TIMEOUT))
        ref_timer <= ref_timer + 5'd1;
      if (ref_timer == 5'(REF_TIMEOUT))
        ref_lost <= 1'b1;
      else if (!lock_s)
        ref_lost <= 1'b0;
    end

  // OUTPUTS

  assign band     = band_q;
  assign fine     = (fine_th | (fine_up & {63{kick_down}})) & ~(fine_down & {63{kick_up}});
  assign ffine    = (ffine_th | (ffine_up & {64{kick_up}}) | {dither & dither_ok, 63'd0}) &
                    ~(ffine_down & {64{kick_down}});
  assign lock     = lock_q & ~ref_lost;
  assign cal_fail = 1'b0;
  assign dtrim    = '0;
  assign dchop    = 1'b0;

endmodule
