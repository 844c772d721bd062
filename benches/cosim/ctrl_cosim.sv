// pll_core with the port widths and output delay that the ngspice d_cosim link needs.
`timescale 1ps/1ps
module ctrl_cosim #(
  parameter int OUT_DELAY = 50            // ps, plus the 100 ps of the d_cosim instance
) (
  input  logic        ref_clk,
  input  logic        q4,
  input  logic        early,
  input  logic        dcc_dec,
  input  logic        rstb,
  input  logic        ck_mon,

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

  // The ngspice shim packs each port into 32 bits, so wide buses are split in 16.
  output logic [15:0] band,
  output logic [14:0] fine_3,
  output logic [15:0] fine_2,
  output logic [15:0] fine_1,
  output logic [15:0] fine_0,
  output logic [15:0] ffine_3,
  output logic [15:0] ffine_2,
  output logic [15:0] ffine_1,
  output logic [15:0] ffine_0,
  output logic        dco_en,
  output logic [2:0]  p,
  output logic [1:0]  s,
  output logic        cal,
  output logic        restart,
  output logic        lock,
  output logic        cal_fail,
  output logic [6:0]  dtrim,
  output logic        dhalf,
  output logic        dchop
);

  wire [15:0] band_w;
  wire [62:0] fine_w;
  wire [63:0] ffine_w;
  wire [2:0]  p_w;
  wire [1:0]  s_w;
  wire [6:0]  dtrim_w;
  wire        dco_en_w, cal_w, restart_w, lock_w, cal_fail_w, dhalf_w, dchop_w;

  // Status outputs are read by hierarchy in the settling image.
  /* verilator lint_off PINCONNECTEMPTY */
  pll_core ctrl (
    .ref_clk, .q4, .rstb, .early, .dcc_dec, .ck_mon, .rerun(1'b0),
    .n, .ovr_en, .ovr_track, .ovr_band, .ovr_fine, .ovr_ffine, .ovr_frac, .r_carry,
    .kp, .m_len, .ki_shift, .kp_acq, .m_acq, .ki_acq, .open_cycles, .settle_run,
    .lock_window, .lock_toggles, .lol_run, .freq_tol, .ovr_stage, .trim_en, .trim_centre, .trim_half,
    .track_low, .track_high, .kick_target,
    .band(band_w), .fine(fine_w), .ffine(ffine_w), .dco_en(dco_en_w), .p(p_w), .s(s_w),
    .cal(cal_w), .restart(restart_w), .lock(lock_w), .cal_fail(cal_fail_w), .dtrim(dtrim_w),
    .dhalf(dhalf_w), .dchop(dchop_w), .state_code(), .stage(), .band_code(), .fine_code(), .base(), .trim_done(),
    .trim_miss(), .flip_chop0(), .flip_chop1()
  );
  /* verilator lint_on PINCONNECTEMPTY */

  // OUTPUT DELAY
  assign #(OUT_DELAY) band     = band_w;
  assign #(OUT_DELAY) fine_3   = fine_w[62:48];
  assign #(OUT_DELAY) fine_2   = fine_w[47:32];
  assign #(OUT_DELAY) fine_1   = fine_w[31:16];
  assign #(OUT_DELAY) fine_0   = fine_w[15:0];
  assign #(OUT_DELAY) ffine_3  = ffine_w[63:48];
  assign #(OUT_DELAY) ffine_2  = ffine_w[47:32];
  assign #(OUT_DELAY) ffine_1  = ffine_w[31:16];
  assign #(OUT_DELAY) ffine_0  = ffine_w[15:0];
  assign #(OUT_DELAY) dco_en   = dco_en_w;
  assign #(OUT_DELAY) p        = p_w;
  assign #(OUT_DELAY) s        = s_w;
  assign #(OUT_DELAY) cal      = cal_w;
  assign #(OUT_DELAY) restart  = restart_w;
  assign #(OUT_DELAY) lock     = lock_w;
  assign #(OUT_DELAY) cal_fail = cal_fail_w;
  assign #(OUT_DELAY) dtrim    = dtrim_w;
  assign #(OUT_DELAY) dhalf    = dhalf_w;
  assign #(OUT_DELAY) dchop    = dchop_w;

endmodule
