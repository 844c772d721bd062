// Reset test: every pll_ctrl output must be known after an asynchronous reset.
`timescale 1ps/1ps
module tb_reset;

  logic ref_clk = 1'b0, q4 = 1'b0, ck_mon = 1'b0, rstb = 1'bx, early = 1'bx, dcc_dec = 1'bx, ovr_en = 1'b0;
  wire  [15:0] band;
  wire  [62:0] fine;
  wire  [63:0] ffine;
  wire  [2:0]  p;
  wire  [1:0]  s;
  wire  [6:0]  dtrim;
  wire         dco_en, cal, restart, lock, cal_fail, dchop;

  pll_ctrl dut (
    .ref_clk, .q4, .rstb, .early, .dcc_dec, .ck_mon,
    .n(5'd21), .ovr_en, .ovr_track(1'b0), .ovr_band(4'd12), .ovr_fine(6'd32), .ovr_ffine(7'd32),
    .ovr_frac(6'd0), .r_carry(5'd17), .kp(3'd1), .m_len(3'd1), .ki_shift(3'd5), .kp_acq(2'd2),
    .m_acq(3'd4), .ki_acq(3'd4), .open_cycles(4'd4), .settle_run(3'd6), .lock_window(6'd32),
    .lock_toggles(6'd8), .lol_run(6'd16), .freq_tol(3'd2), .ovr_stage(3'd0),
    .band, .fine, .ffine, .dco_en, .p, .s, .cal, .restart, .lock, .cal_fail, .dtrim, .dchop
  );

  wire [167:0] outputs = {band, fine, ffine, dco_en, p, s, cal, restart, lock, cal_fail, dtrim, dchop};

  int unknowns = 0, samples = 0, code_errors = 0;

  task automatic sample(input string when);
    int bad;
    bad = 0;
    foreach (outputs[i])
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        bad++;
    if (bad != 0)
      $display("  %0d unknown output bits %s", bad, when);
    unknowns += bad;
    samples++;
  endtask

  initial begin
    // reset with no clock edge at all
    #1000 rstb = 1'b0;
    #1000 sample("in reset before any clock");

    // clocks run in reset, early and dcc_dec still unknown
    fork
      repeat (8) #20000 ref_clk = ~ref_clk;
      repeat (40) #3800 q4 = ~q4;
      repeat (160) #950 ck_mon = ~ck_mon;
    join
    sample("in reset with clocks");

    // release without override: reset values are held
    early = 1'b0;
    dcc_dec = 1'b0;
    rstb = 1'b1;
    fork
      repeat (20) #20000 ref_clk = ~ref_clk;
      repeat (100) #3800 q4 = ~q4;
      repeat (400) #950 ck_mon = ~ck_mon;
    join
    sample("after release, override off");
    if (band !== 16'h0100 || $countones(fine) != 32 || $countones(ffine) != 32 || dco_en !== 1'b0 || cal !== 1'b1) begin
      code_errors++;
      $display("  reset codes differ: band %h fine %0d ffine %0d dco_en %b cal %b",
               band, $countones(fine), $countones(ffine), dco_en, cal);
    end

    // override start with alternating decisions
    ovr_en = 1'b1;
    fork
      repeat (80) #20000 ref_clk = ~ref_clk;
      repeat (400) #3800 q4 = ~q4;
      repeat (1600) #950 ck_mon = ~ck_mon;
      repeat (40) #40000 early = ~early;
    join
    sample("in the override sequence");

    $display("reset_samples = %0d", samples);
    $display("reset_code_errors = %0d", code_errors);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
