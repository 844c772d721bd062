// Loop control of the abbey-strobe PLL with its serial register port.
`timescale 1ns/1ps
module pll_ctrl (
  input  logic        ref_clk,            // ref (a SystemVerilog keyword)
  input  logic        q4,
  input  logic        rstb,
  input  logic        early,
  input  logic        dcc_dec,
  input  logic        ck_mon,
  input  logic        sclk,
  input  logic        sdi,
  input  logic        csb,
  output logic        sdo,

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
  output logic        dchop
);

  // FIELDS
  logic       rerun, ovr_en, ovr_track, trim_en;
  logic [4:0] n;
  logic [2:0] ovr_stage, kp, m_len, ki_shift, m_acq, ki_acq, settle_run, freq_tol;
  logic [3:0] ovr_band, open_cycles;
  logic [5:0] r_carry, ovr_fine, ovr_frac, lock_window, lock_toggles, lol_run, track_low, kick_target;
  logic [6:0] ovr_ffine, trim_centre, trim_half, track_high;
  logic [1:0] kp_acq;

  // STATUS
  logic [3:0] state_code, band_code;
  logic [2:0] stage;
  logic [5:0] fine_code;
  logic [6:0] base;
  logic [7:0] flip_chop0, flip_chop1;
  logic       trim_done, trim_miss, rstb_ref;

  pll_sync reset_regs (.clk(ref_clk), .rstb, .d(1'b1), .q(rstb_ref));

  pll_regs registers (
    .sclk, .sdi, .csb, .sdo, .rstb, .ref_clk, .rstb_ref,
    .status_flags({2'd0, cal, dco_en, trim_miss, trim_done, cal_fail, lock}),
    .status_state({stage, state_code}), .status_band(band_code), .status_fine(fine_code),
    .status_base(base), .status_dtrim(dtrim), .status_dhalf(dhalf), .status_flip0(flip_chop0), .status_flip1(flip_chop1),
    .rerun, .n, .ovr_en, .ovr_track, .ovr_stage, .ovr_band, .ovr_fine, .ovr_ffine, .ovr_frac,
    .r_carry, .kp, .m_len, .ki_shift, .kp_acq, .m_acq, .ki_acq, .open_cycles, .settle_run,
    .freq_tol, .lock_window, .lock_toggles, .lol_run, .trim_en, .trim_centre, .trim_half,
    .track_low, .track_high, .kick_target
  );

  pll_core core (
    .ref_clk, .q4, .rstb, .early, .dcc_dec, .ck_mon, .rerun,
    .n, .ovr_en, .ovr_track, .ovr_band, .ovr_fine, .ovr_ffine, .ovr_frac, .r_carry, .kp, .m_len,
    .ki_shift, .kp_acq, .m_acq, .ki_acq, .open_cycles, .settle_run, .lock_window, .lock_toggles,
    .lol_run, .freq_tol, .ovr_stage, .trim_en, .trim_centre, .trim_half, .track_low, .track_high,
    .kick_target, .band, .fine, .ffine, .dco_en, .p, .s, .cal, .restart, .lock, .cal_fail, .dtrim, .dhalf, .dchop,
    .state_code, .stage, .band_code, .fine_code, .base, .trim_done, .trim_miss, .flip_chop0,
    .flip_chop1
  );

endmodule
