// Loop control of the abbey-strobe PLL with its register fields as plain inputs.
`timescale 1ns/1ps
module pll_core (
  input  logic        ref_clk,            // ref (a SystemVerilog keyword)
  input  logic        q4,
  input  logic        rstb,
  input  logic        early,
  input  logic        dcc_dec,
  input  logic        ck_mon,             // CK, for the frequency check
  input  logic        rerun,              // N was written: start again

  // register fields
  input  logic [4:0]  n,
  input  logic        ovr_en,
  input  logic        ovr_track,
  input  logic [3:0]  ovr_band,
  input  logic [5:0]  ovr_fine,
  input  logic [6:0]  ovr_ffine,
  input  logic [5:0]  ovr_frac,
  input  logic [5:0]  r_carry,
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
  input  logic        trim_en,
  input  logic [6:0]  trim_centre,
  input  logic [6:0]  trim_half,
  input  logic [5:0]  track_low,
  input  logic [6:0]  track_high,
  input  logic [5:0]  kick_target,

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
  output logic        dhalf,
  output logic        dchop,

  // status
  output logic [3:0]  state_code,
  output logic [2:0]  stage,
  output logic [3:0]  band_code,
  output logic [5:0]  fine_code,
  output logic [6:0]  base,
  output logic        trim_done,
  output logic        trim_miss,
  output logic [7:0]  flip_chop0,
  output logic [7:0]  flip_chop1
);

  localparam int FRAC = 6;

  // RESET SYNCHRONISERS
  logic rstb_ref, rstb_q4;

  pll_sync reset_ref (.clk(ref_clk), .rstb(rstb), .d(1'b1), .q(rstb_ref));
  pll_sync reset_q4  (.clk(q4),      .rstb(rstb), .d(1'b1), .q(rstb_q4));

  // COUNTS
  logic [11:0] total;
  logic        freq_ok;

  q4_counter counter (.q4, .rstb_q4, .ref_clk, .rstb_ref, .total);

  freq_monitor monitor (.ref_clk, .rstb, .rstb_ref, .ck_mon, .align(restart), .total, .n, .p, .freq_tol, .freq_ok);

  // SEQUENCE AND SEARCHES
  logic       search, move, band_done, fll_start, fll_done, fll_load;
  logic [3:0] move_band;
  logic [5:0] fll_value;
  logic       seq_fine_load, start, start_keep, r_clear, active, lock_clear;
  logic [5:0] seq_fine_value, start_frac;
  logic [6:0] start_base;
  logic [2:0] start_stage;
  logic       fine_end, lock_q, lose, recover, step_back;

  pll_sequencer sequencer (
    .ref_clk, .rstb(rstb_ref), .rerun,
    .ovr_en, .ovr_track, .ovr_stage, .ovr_band, .ovr_fine, .ovr_ffine, .ovr_frac, .open_cycles,
    .band(band_code), .fine_code, .dco_en, .band_done, .fll_done, .fine_end, .lock(lock_q), .lose,
    .state_code, .cal, .restart, .cal_fail, .search, .move, .move_band, .fll_start,
    .fine_load(seq_fine_load), .fine_value(seq_fine_value), .start, .start_keep, .start_base,
    .start_frac, .start_stage, .r_clear, .active, .lock_clear
  );

  band_search coarse (
    .ref_clk, .rstb(rstb_ref), .abort(rerun), .search, .move, .move_band, .n, .total,
    .band(band_code), .dco_en, .done(band_done)
  );

  fine_fll fll (
    .ref_clk, .rstb(rstb_ref), .abort(rerun), .start(fll_start), .n, .total, .fine(fine_code),
    .fine_load(fll_load), .fine_value(fll_value), .done(fll_done)
  );

  // FILTER STATE
  logic signed [8+FRAC:0] acc;
  logic [5:0]             fine_next, run_next, ramp_size_next;
  logic [6:0]             base_next;
  logic [2:0]             stage_next;
  logic                   changed, ramp_on, ramp_next, ramp_up_next;
  logic [7:0]             ramp_level;

  // GAIN LIMITS
  // ki_shift above 6 would shift the tracking gain, and with it every later stage's, to 0, and a
  // ki_acq of 0 would stop acquisition, so both are clamped where the integral still moves.
  logic [2:0] ki_shift_used, ki_acq_used;

  assign ki_shift_used = (ki_shift > 3'd6) ? 3'd6 : ki_shift;
  assign ki_acq_used   = (ki_acq == 3'd0) ? 3'd1 : ki_acq;

  // KICK SIZE
  // Kicks fall by four a stage toward tracking, capped at 16 fine-fine units. Tracking takes the
  // steered kick, and stage 0 kicks fine codes instead.
  function automatic logic [7:0] stage_kick(input logic [2:0] stage_now, input logic [2:0] kp_now,
                                            input logic [3:0] track_now);
    logic [10:0] size;
    size = {8'd0, kp_now} << (4'd2 * (4'd4 - {1'b0, stage_now}));
    if (stage_now == 3'd4)
      stage_kick = {4'd0, track_now};
    else
      stage_kick = (stage_now == 3'd0) ? 8'd0 : (size > 11'd16) ? 8'd16 : 8'(size);
  endfunction

  // KICK LENGTH
  // The kick of the stage after this edge lasts at most P - 1 q4 cycles.
  logic [2:0] length, kick_len_next, length_now, kick_len_now;

  always_comb begin
    length        = (stage_next <= 3'd1) ? m_acq : m_len;
    kick_len_next = (length > p - 3'd1) ? p - 3'd1 : length;
    length_now    = (stage <= 3'd1) ? m_acq : m_len;
    kick_len_now  = (length_now > p - 3'd1) ? p - 3'd1 : length_now;
  end

  logic [3:0] track_kick;
  logic [7:0] kick_now, kick_next;

  assign kick_now  = stage_kick(stage, kp, 4'd0);
  assign kick_next = stage_kick(stage_next, kp, track_kick);

  // FILTER
  assign base = 7'(acc >>> FRAC);

  bb_filter #(.FRAC(FRAC)) filter (
    .ref_clk, .rstb(rstb_ref),
    .start, .start_base(start_keep ? base : start_base),
    .start_frac(start_keep ? acc[FRAC-1:0] : start_frac), .start_stage,
    .fine_load(seq_fine_load | fll_load), .fine_value(fll_load ? fll_value : seq_fine_value),
    .r_clear, .active, .restage(recover), .step_back, .early,
    .r_carry, .ki_shift(ki_shift_used), .ki_acq(ki_acq_used), .settle_run,
    .kick_units(kick_now), .kick_len(kick_len_now), .p, .n,
    .track_low, .track_high,
    .fine_code, .fine_next, .base_next, .acc, .stage, .stage_next, .changed, .run_next, .fine_end,
    .ramp_on, .ramp_next, .ramp_up_next, .ramp_size_next, .ramp_level
  );

  // LOCK
  logic ref_lost, ref_lost_s, trim_ready;

  pll_sync sync_lost (.clk(ref_clk), .rstb(rstb_ref), .d(ref_lost), .q(ref_lost_s));

  assign trim_ready = !trim_en || trim_done;

  lock_detect detector (
    .ref_clk, .rstb(rstb_ref), .clear(lock_clear), .active,
    .tracking(stage == 3'd4 && stage_next == 3'd4), .changed, .run_next, .freq_ok,
    .ref_lost(ref_lost_s), .ready(trim_ready), .lock_window, .lock_toggles, .lol_run,
    .lock(lock_q), .lose, .recover, .step_back
  );

  // KICK GAIN
  kick_gain gain (
    .ref_clk, .rstb(rstb_ref), .clear(r_clear), .active, .tracking(stage == 3'd4 && stage_next == 3'd4),
    .locked(lock_q), .changed, .run_next, .kp, .n, .kick_len(kick_len_next), .ki_shift(ki_shift_used), .target(kick_target),
    .kick(track_kick)
  );

  // DUTY TRIM
  // The search runs in acquisition only. dtrim is held in lock, because a search steps it to
  // both chop flips, which would move DQS90 by the comparator offset.
  duty_trim trim (
    .ref_clk, .rstb(rstb_ref), .run(trim_en && active && !lock_q), .dcc_dec,
    .centre(trim_centre), .half_width(trim_half),
    .dtrim, .dhalf, .dchop, .done(trim_done), .miss(trim_miss), .flip_chop0, .flip_chop1
  );

  // TO THE Q4 DOMAIN
  logic       update, ref_toggle;
  logic [2:0] kick_len;

  always_ff @(posedge ref_clk or negedge rstb_ref)
    if (!rstb_ref) begin
      p          <= 3'd5;
      s          <= 2'd1;
      kick_len   <= '0;
      update     <= 1'b0;
      ref_toggle <= 1'b0;
    end else begin
      p          <= n[4:2];
      s          <= n[1:0];
      kick_len   <= kick_len_next;
      update     <= ~update;
      ref_toggle <= ~ref_toggle;
    end

  logic kick_up, kick_down, fraction_bit, ramp_bit;

  kick_timer #(.FRAC(FRAC)) kicker (
    .q4, .rstb_q4, .restart, .early, .p, .update, .enable(active), .kick_len,
    .fraction(acc[FRAC-1:0]), .ramp_on, .ramp_level,
    .kick_up, .kick_down, .fraction_bit, .ramp_bit
  );

  ref_watch watch (.q4, .rstb_q4, .ref_toggle, .p, .lock(lock_q), .ref_lost);

  // CODE LINES
  code_lines lines (
    .ref_clk, .rstb(rstb_ref), .band_code, .fine_code(fine_next), .base(base_next),
    .kicks(active), .stage(stage_next), .kick_size(kick_next), .kp_acq,
    .ramp_on(ramp_next), .ramp_up(ramp_up_next), .ramp_size(ramp_size_next),
    .kick_up, .kick_down, .fraction_bit, .ramp_bit,
    .band, .fine, .ffine
  );

  assign lock = lock_q & ~ref_lost;

endmodule
