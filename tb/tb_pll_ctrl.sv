// Self-checking bench that closes the pll_core filter around the behavioural oscillator.
`timescale 1ps/1fs
module tb_pll_ctrl;

  localparam real REF_PERIOD = 40000.0;
  localparam real BAND_STEP = 250.0;
  localparam real FINE_STEP = 6.0;
  localparam real UNIT = 0.35;

  // 20 us of the specification less the 240 cycles planned for start-up and the searches
  localparam int LOCK_BUDGET = 260;

  // DUT REGISTERS

  logic        ref_clk = 1'b0, rstb = 1'b1;
  logic [4:0]  n = 5'd21;
  logic        ovr_en = 1'b1, ovr_track = 1'b0;
  logic [3:0]  ovr_band = 4'd12;
  logic [5:0]  ovr_fine = 6'd32;
  logic [6:0]  ovr_ffine = 7'd32;
  logic [5:0]  ovr_frac = 6'd0;
  logic [5:0]  r_carry = 6'd17;
  logic [2:0]  kp = 3'd1, m_len = 3'd2, ki_shift = 3'd4;
  logic [1:0]  kp_acq = 2'd2;
  logic [2:0]  m_acq = 3'd4, ki_acq = 3'd4;
  logic [3:0]  open_cycles = 4'd4;
  logic [2:0]  settle_run = 3'd6;
  logic [5:0]  lock_window = 6'd32, lock_toggles = 6'd6, lol_run = 6'd16;
  logic [2:0]  freq_tol = 3'd2;
  logic [2:0]  ovr_stage = 3'd0;
  logic        trim_en = 1'b1;
  logic [6:0]  trim_centre = 7'd0, trim_half = 7'd64, track_high = 7'd48;
  logic [5:0]  track_low = 6'd16;
  logic [5:0]  kick_target = 6'd11;

  wire  [15:0] band;
  wire  [62:0] fine;
  wire  [63:0] ffine;
  wire  [2:0]  p;
  wire  [1:0]  s;
  wire  [6:0]  dtrim;
  wire         dco_en, cal, restart, lock, cal_fail, dhalf, dchop, q4, fb, early, ck_mon;

  logic dcc_dec = 1'b0;

  pll_core dut (
    .ref_clk, .q4, .rstb, .early, .dcc_dec, .ck_mon, .rerun(1'b0),
    .n, .ovr_en, .ovr_track, .ovr_band, .ovr_fine, .ovr_ffine, .ovr_frac, .r_carry,
    .kp, .m_len, .ki_shift, .kp_acq, .m_acq, .ki_acq, .open_cycles, .settle_run,
    .lock_window, .lock_toggles, .lol_run, .freq_tol, .ovr_stage, .trim_en, .trim_centre, .trim_half,
    .track_low, .track_high, .kick_target,
    .band, .fine, .ffine, .dco_en, .p, .s, .cal, .restart, .lock, .cal_fail, .dtrim, .dhalf, .dchop,
    .state_code(), .stage(), .band_code(), .fine_code(), .base(), .trim_done(), .trim_miss(),
    .flip_chop0(), .flip_chop1()
  );

  pll_behav model (
    .ref_clk, .dco_en, .band, .fine, .ffine, .p, .s, .cal, .restart, .q4, .fb, .early, .ck_mon
  );

  // DUTY DETECTOR
  // Off, dcc_dec stays low. On, it settles 87% of a step each ref cycle toward the duty that
  // dtrim and dhalf set (0.14% a code) and adds a comparator offset that changes sign with dchop.
  logic dcc_on = 1'b0;
  real  dcc_duty = 50.0, dcc_offset = 0.0, dcc_seen = 50.0;

  always @(posedge ref_clk) begin
    real offset;
    dcc_seen = dcc_seen + 0.87 * (dcc_duty + 0.14 * ($itor($signed(dtrim)) + 0.5 * dhalf) - dcc_seen);
    offset = (dchop ? -dcc_offset : dcc_offset) * 0.14;
    dcc_dec <= #500 dcc_on && (dcc_seen + offset > 50.0);
  end

  // REFERENCE

  logic ref_run = 1'b1;
  real  ref_shift = 0.0;        // one-time phase step, taken at the next rising edge
  int   ref_cycle = 0;          // rising edges since reset release

  initial forever begin
    #(REF_PERIOD / 2.0);
    if (!ref_clk) begin
      #(ref_shift);
      ref_shift = 0.0;
    end
    if (ref_run || ref_clk)
      ref_clk = ~ref_clk;
  end

  always @(posedge ref_clk)
    ref_cycle <= rstb ? ref_cycle + 1 : 0;

  // fb edge against the ref edge it is nearest, negative when fb leads
  real ref_time = 0.0, phase_ps = 0.0;

  always @(posedge ref_clk)
    ref_time = $realtime;

  always @(posedge fb)
    phase_ps = ($realtime - ref_time > REF_PERIOD / 2.0) ? $realtime - ref_time - REF_PERIOD : $realtime - ref_time;

  // BOOKKEEPING

  int failures = 0, cases = 0;
  int kick_divides [3] = '{14, 15, 21};
  int wrong_steps = 0, carries_up = 0, carries_down = 0, lock_outside_tracking = 0;
  int lock_cycle = -1, lock_falls = 0, frac_values = 0;
  logic [63:0] frac_seen;
  real  last_period;
  logic [19:0] last_drift;
  logic [5:0]  last_fine_code;
  logic        watching = 1'b0;

  // Period set by the integral path alone, without kick, dither or drift. During a carry ramp it
  // is the mean of the two codes that the ramp dithers between, weighted by the ramp density.
  function automatic real integral_period();
    int b, f, g, f2, g2;
    real density, period_now, period_next;
    b = 0;
    for (int i = 0; i < 16; i++)
      if (band[i])
        b = i;
    f = $countones(dut.lines.fine_th);
    g = $countones(dut.lines.ffine_th);
    period_now = model.grid[b][f] + model.ffine_shift[g];
    if (!dut.filter.ramp_on)
      return model.scale * period_now;
    f2 = dut.filter.ramp_up ? f + 1 : f - 1;
    g2 = dut.filter.ramp_up ? g + int'(dut.filter.ramp_size) : g - int'(dut.filter.ramp_size);
    g2 = (g2 < 0) ? 0 : (g2 > 64) ? 64 : g2;
    period_next = model.grid[b][f2] + model.ffine_shift[g2];
    density = real'(dut.filter.ramp_count) / 512.0;
    return model.scale * ((1.0 - density) * period_now + density * period_next);
  endfunction

  task automatic check(input logic ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  // The integral path alone must never move the period against the integral, carries included.
  always @(posedge ref_clk) begin
    #1000;
    if (watching && dut.active) begin
      real now_period, step;
      int  drift_step;
      now_period = integral_period();
      step = now_period - last_period;
      drift_step = $signed(dut.filter.drift - last_drift);
      if ((drift_step > 0 && step > 0.01) || (drift_step < 0 && step < -0.01)) begin
        wrong_steps++;
        $display("  wrong-sign step at cycle %0d: integral %0d lsb, period %.3f ps", ref_cycle, drift_step, step);
      end
      if (dut.fine_code < last_fine_code)
        carries_up++;
      if (dut.fine_code > last_fine_code)
        carries_down++;
      if (dut.stage == 3'd4 && !frac_seen[dut.acc[5:0]]) begin
        frac_seen[dut.acc[5:0]] = 1'b1;
        frac_values++;
      end
    end
    last_period = integral_period();
    last_drift = dut.filter.drift;
    last_fine_code = dut.fine_code;
    if (lock && dut.stage != 3'd4)
      lock_outside_tracking++;
    if (lock && lock_cycle < 0)
      lock_cycle = ref_cycle;
  end

  always @(negedge lock)
    if (rstb)
      lock_falls++;

  // CASE SET-UP

  // Codes for a period on the linear table: nearest band at mid fine, then fine, then fine-fine.
  task automatic codes_for(input real target, output int b, output int f, output int g);
    real rest;
    b = 12 - int'($floor((target - 1905.0) / BAND_STEP + 0.5));
    b = (b < 0) ? 0 : (b > 15) ? 15 : b;
    rest = target - model.grid[b][32];
    f = 32 + int'($floor(rest / FINE_STEP + 0.5));
    rest = target - model.grid[b][f];
    g = 32 - int'($floor(rest / UNIT + 0.5));
  endtask

  task automatic start_case(input string name, input int divide, input real offset_pct, input logic track);
    int b, f, g;
    cases++;
    $display("case %s at N %0d", name, divide);
    rstb = 1'b0;
    watching = 1'b0;
    ref_run = 1'b1;
    model.load_linear(1905.0, 12, BAND_STEP, FINE_STEP, UNIT);
    model.drift_ps = 0.0;
    model.scale = 1.0;
    model.force_n = 0;
    n = 5'(divide);
    m_acq = (divide / 4 - 1 < 4) ? 3'(divide / 4 - 1) : 3'd4;
    ovr_track = track;
    codes_for(REF_PERIOD / divide * (1.0 + offset_pct / 100.0), b, f, g);
    ovr_band = 4'(b);
    ovr_fine = 6'(f);
    ovr_ffine = 7'(g);
    ovr_frac = 6'd0;
    wrong_steps = 0;
    carries_up = 0;
    carries_down = 0;
    lock_outside_tracking = 0;
    lock_cycle = -1;
    lock_falls = 0;
    frac_values = 0;
    frac_seen = '0;
    repeat (3) @(posedge ref_clk);
    #(REF_PERIOD / 4.0) rstb = 1'b1;
    watching = 1'b1;
  endtask

  // The reference steps when the first decision after restart is taken.
  task automatic shift_at_restart(input real shift);
    @(negedge restart);
    ref_shift = shift;
  endtask

  task automatic settle(input string name, input int divide, input int max_cycle);
    start_case(name, divide, 1.0, 1'b0);
    shift_at_restart(200.0);
    wait (lock === 1'b1 || ref_cycle >= 400);
    repeat (200) @(posedge ref_clk);
    $display("  lock at cycle %0d", lock_cycle);
    check(lock_cycle >= 0 && lock_cycle <= max_cycle, $sformatf("%s: lock by cycle %0d", name, max_cycle));
    check(lock === 1'b1 && lock_falls == 0, $sformatf("%s: lock held 200 cycles", name));
    check(wrong_steps == 0, $sformatf("%s: no wrong-sign integral step", name));
    check(lock_outside_tracking == 0, $sformatf("%s: lock only under tracking gains", name));
    check(model.code_errors == 0, $sformatf("%s: band code one-hot", name));
  endtask

  // Full start from reset: band search, FLL, hand-over and the loop, on a table given by its
  // centre period at band 12, its fine step and a scale.
  task automatic search_case(input string name, input int divide, input real center_ps, input real fine_step,
                             input real scale, input logic expect_fail, input logic expect_retry);
    int band_cycle, fll_cycle, run_cycle;
    cases++;
    $display("case %s at N %0d", name, divide);
    rstb = 1'b0;
    watching = 1'b0;
    ref_run = 1'b1;
    ovr_en = 1'b0;
    model.load_linear(center_ps, 12, BAND_STEP, fine_step, UNIT);
    model.drift_ps = 0.0;
    model.scale = scale;
    model.force_n = 0;
    model.code_errors = 0;
    n = 5'(divide);
    m_acq = (divide / 4 - 1 < 4) ? 3'(divide / 4 - 1) : 3'd4;
    lock_cycle = -1;
    lock_falls = 0;
    wrong_steps = 0;
    lock_outside_tracking = 0;
    band_cycle = -1;
    fll_cycle = -1;
    run_cycle = -1;
    repeat (3) @(posedge ref_clk);
    #(REF_PERIOD / 4.0) rstb = 1'b1;
    watching = 1'b1;
    while (ref_cycle < 700 && lock !== 1'b1 && cal_fail !== 1'b1) begin
      @(posedge ref_clk);
      #1000;
      if (dut.band_done && band_cycle < 0)
        band_cycle = ref_cycle;
      if (dut.fll_done)
        fll_cycle = ref_cycle;
      if (dut.active && run_cycle < 0)
        run_cycle = ref_cycle;
    end
    repeat (50) @(posedge ref_clk);
    $display("  band %0d fine %0d: band search done at %0d, FLL at %0d, loop from %0d, lock at %0d, cal_fail %b, retried %b",
             dut.band_code, dut.fine_code, band_cycle, fll_cycle, run_cycle, lock_cycle, cal_fail, dut.sequencer.retried);
    check(dut.sequencer.retried === expect_retry, $sformatf("%s: band retry %b", name, expect_retry));
    if (expect_fail) begin
      check(cal_fail === 1'b1 && lock === 1'b0 && lock_cycle < 0, $sformatf("%s: cal_fail raised, lock low", name));
    end else begin
      check(cal_fail === 1'b0, $sformatf("%s: no cal_fail", name));
      check(lock_cycle >= 0 && lock_cycle <= 500, $sformatf("%s: lock within 500 cycles (20 us)", name));
      check(run_cycle >= 0 && lock_cycle - run_cycle <= 150 + 32, $sformatf("%s: acquisition within 150 cycles", name));
      check(lock === 1'b1 && lock_falls == 0, $sformatf("%s: lock held", name));
    end
    check(model.code_errors == 0, $sformatf("%s: band code one-hot", name));
    ovr_en = 1'b1;
  endtask

  task automatic run_cycles(input int count);
    repeat (count) @(posedge ref_clk);
  endtask

  task automatic wait_lock(input string name);
    wait (lock === 1'b1 || ref_cycle >= 400);
    check(lock === 1'b1, $sformatf("%s: lock before the disturbance", name));
    run_cycles(40);
  endtask

  // CASES

  initial begin
    int fall_cycle, stages_seen;

    // settling from a 1% step and a 200 ps reference step at every N
    for (int divide = 21; divide >= 14; divide--)
      settle($sformatf("settle_n%0d", divide), divide, LOCK_BUDGET);

    // full start through the searches at every N, a target midway between two bands at a fine span
    // of 1.3 coarse steps, and an N that no band reaches, above and below
    for (int divide = 21; divide >= 14; divide--)
      search_case($sformatf("search_n%0d", divide), divide, 1905.0, FINE_STEP, 1.0, 1'b0, 1'b0);
    search_case("midway", 21, 2029.76, 1.3 * BAND_STEP / 63.0, 1.0, 1'b0, 1'b0);
    search_case("unreachable_high", 21, 1905.0, FINE_STEP, 2.0, 1'b1, 1'b0);
    search_case("unreachable_low", 14, 1905.0, FINE_STEP, 0.5, 1'b1, 1'b0);

    // a fine span of 0.7 coarse steps cannot reach a target midway between two bands, so the
    // search retries the other band once and then raises cal_fail
    search_case("retry_fail", 21, 2029.76, 0.7 * BAND_STEP / 63.0, 1.0, 1'b1, 1'b1);

    // duty trim in acquisition: 44% input and 6 codes of comparator offset, dtrim held in lock
    start_case("trim_in_loop", 21, 1.0, 1'b0);
    dcc_on = 1'b1;
    dcc_duty = 44.0;
    dcc_offset = 6.0;
    wait_lock("trim_in_loop");
    begin
      logic signed [6:0] at_lock;
      logic half_at_lock;
      int moves;
      at_lock = dtrim;
      half_at_lock = dhalf;
      moves = 0;
      repeat (200) begin
        @(posedge ref_clk);
        if (dtrim !== at_lock || dhalf !== half_at_lock || dchop !== 1'b0)
          moves++;
      end
      $display("  dtrim %0d, dhalf %b at lock against %.2f, flips %0d and %0d", at_lock, half_at_lock,
               6.0 / 0.14, $signed(dut.flip_chop0), $signed(dut.flip_chop1));
      check($abs($itor(at_lock) + 0.5 * half_at_lock - 6.0 / 0.14) <= 0.5,
            "trim_in_loop: trim within half a code of the centre");
      check(moves == 0, "trim_in_loop: dtrim, dhalf and dchop held in lock");
    end
    dcc_on = 1'b0;

    // kick window against the ref edge, both signs, in lock at N = 14, 15 and 21
    foreach (kick_divides[k]) begin
      int straddles, ups, downs;
      start_case($sformatf("kick_window_n%0d", kick_divides[k]), kick_divides[k], 1.0, 1'b0);
      wait_lock($sformatf("kick_window_n%0d", kick_divides[k]));
      straddles = 0;
      ups = 0;
      downs = 0;
      // A kick ends at the first q4 edge of the next frame, which in lock lies within the
      // phase error and the prescaler delay of the ref edge, so it is judged 1 ns later.
      repeat (200) begin
        @(posedge ref_clk);
        #1000;
        if (dut.kick_up || dut.kick_down)
          straddles++;
        @(negedge ref_clk);
        ups += dut.kick_up;
        downs += dut.kick_down;
      end
      $display("  kicks 1 ns after the ref edge %0d, up kicks seen %0d, down %0d", straddles, ups, downs);
      check(straddles == 0, $sformatf("kick_window_n%0d: no kick over a ref edge", kick_divides[k]));
      check(ups > 20 && downs > 20, $sformatf("kick_window_n%0d: kicks of both signs", kick_divides[k]));
    end

    // a 1 us gap of ref in acquisition: back to stage 0, then lock inside the budget
    start_case("ref_gap", 21, 1.0, 1'b0);
    wait (dut.stage == 3'd2);
    ref_run = 1'b0;
    #(1000000.0);
    ref_run = 1'b1;
    begin
      int resumed;
      resumed = ref_cycle;
      wait (lock === 1'b1 || ref_cycle >= resumed + 400);
      $display("  lock %0d cycles after ref returned", ref_cycle - resumed);
      check(lock === 1'b1 && ref_cycle - resumed <= 150 + 32, "ref_gap: lock within the acquisition budget after the gap");
    end

    // staged gain reduction, from the settling run at N = 21
    start_case("stages", 21, 1.0, 1'b0);
    stages_seen = 0;
    fork
      begin
        for (int k = 1; k <= 4; k++) begin
          wait (dut.stage == 3'(k));
          stages_seen++;
          $display("  stage %0d at cycle %0d", k, ref_cycle);
        end
      end
      run_cycles(200);
    join_any
    disable fork;
    check(stages_seen == 4, "stages: four settled gain steps before tracking");
    check(lock_outside_tracking == 0, "stages: lock only under tracking gains");

    // slow drift of the natural period across several fine carries in both directions
    start_case("ramp", 21, 1.0, 1'b0);
    wait_lock("ramp");
    repeat (5500) begin
      @(posedge ref_clk);
      model.drift_ps += 0.004;
    end
    repeat (11000) begin
      @(posedge ref_clk);
      model.drift_ps -= 0.004;
    end
    run_cycles(200);
    $display("  carries up %0d, down %0d, wrong-sign steps %0d", carries_up, carries_down, wrong_steps);
    check(carries_up >= 3 && carries_down >= 3, "ramp: three carries each way");
    check(wrong_steps == 0, "ramp: no wrong-sign integral step");
    check(lock === 1'b1 && lock_falls == 0, "ramp: lock held through the ramp");

    // tracking integral below one unit a decision
    start_case("ki_fraction", 18, 1.0, 1'b0);
    ki_shift = 3'd6;
    wait_lock("ki_fraction");
    repeat (3000) begin
      @(posedge ref_clk);
      model.drift_ps += 0.001;
    end
    $display("  fractional codes seen: %0d", frac_values);
    check(frac_values >= 16, "ki_fraction: integral fraction in use");
    check(lock === 1'b1 && lock_falls == 0, "ki_fraction: lock held");
    ki_shift = 3'd4;

    // reference stops
    start_case("ref_stop", 21, 1.0, 1'b0);
    wait_lock("ref_stop");
    ref_run = 1'b0;
    #(400000.0);
    check(lock === 1'b0, "ref_stop: lock low 400 ns after ref stops");
    ref_run = 1'b1;
    run_cycles(300);
    check(lock === 1'b1, "ref_stop: lock regained after ref returns");

    // frequency jump of 3%
    start_case("freq_jump", 21, 1.0, 1'b0);
    wait_lock("freq_jump");
    fall_cycle = ref_cycle;
    model.drift_ps += 0.03 * REF_PERIOD / 21.0;
    wait (lock === 1'b0 || ref_cycle >= fall_cycle + 100);
    $display("  lock fell after %0d cycles", ref_cycle - fall_cycle);
    check(lock === 1'b0, "freq_jump: lock falls within 100 cycles");

    // divider slips to N = 17 at the same fb rate, so decisions keep alternating
    start_case("wrong_count", 21, 1.0, 1'b0);
    wait_lock("wrong_count");
    @(posedge fb);
    fall_cycle = ref_cycle;
    model.force_n = 17;
    model.scale = 21.0 / 17.0;
    model.drift_ps *= 21.0 / 17.0;
    wait (lock === 1'b0 || ref_cycle >= fall_cycle + 100);
    $display("  lock fell after %0d cycles", ref_cycle - fall_cycle);
    run_cycles(300);
    check(lock === 1'b0 && !dut.freq_ok, "wrong_count: frequency check keeps lock low");

    // swallow count one short at N = 21, fb rate unchanged
    start_case("wrong_s", 21, 1.0, 1'b0);
    wait_lock("wrong_s");
    @(posedge fb);
    fall_cycle = ref_cycle;
    model.force_n = 20;
    model.scale = 21.0 / 20.0;
    model.drift_ps *= 21.0 / 20.0;
    wait (lock === 1'b0 || ref_cycle >= fall_cycle + 200);
    $display("  lock fell after %0d cycles", ref_cycle - fall_cycle);
    run_cycles(300);
    check(lock === 1'b0 && !dut.freq_ok, "wrong_s: frequency check keeps lock low");

    // frequency jump of 3.5% at N = 14
    start_case("freq_jump_n14", 14, 1.0, 1'b0);
    wait_lock("freq_jump_n14");
    fall_cycle = ref_cycle;
    model.drift_ps += 0.035 * REF_PERIOD / 14.0;
    wait (lock === 1'b0 || ref_cycle >= fall_cycle + 200);
    $display("  lock fell after %0d cycles", ref_cycle - fall_cycle);
    check(lock === 1'b0, "freq_jump_n14: lock falls within 200 cycles");

    // start in tracking, as the short transistor run does
    start_case("track_start", 21, 0.0, 1'b1);
    wait (dut.active);
    @(posedge ref_clk);
    #1000;
    begin
      logic leads;
      leads = early;
      do @(posedge q4); while (!dut.kick_down && !dut.kick_up);
      #1;
      if (leads)
        check(dut.kick_down && dut.lines.ffine_kick_remove != 0 && (ffine & dut.lines.ffine_kick_remove) == 0,
              "track_start: kick removes fine-fine enables when fb leads");
      else
        check(dut.kick_up && dut.lines.ffine_kick_add != 0 && (ffine & dut.lines.ffine_kick_add) == dut.lines.ffine_kick_add,
              "track_start: kick adds fine-fine enables when fb lags");
    end
    begin
      real first;
      first = phase_ps;
      run_cycles(20);
      $display("  phase %.1f ps, 20 cycles later %.1f ps", first, phase_ps);
      check($abs(phase_ps) < $abs(first) - 20.0, "track_start: phase error shrinks over 20 cycles");
    end

    // start at stage 2 with a step of 3 fine-fine units, as the closed transistor run does
    start_case("stage_start", 21, 0.0, 1'b0);
    ovr_stage = 3'd2;
    ovr_ffine = ovr_ffine + 7'd3;
    wait (dut.active);
    check(dut.stage == 3'd2, "stage_start: RUN starts in stage 2");
    begin
      int kick_cycles;
      kick_cycles = 0;
      do @(posedge q4); while (!dut.kick_down && !dut.kick_up);
      while (dut.kick_down || dut.kick_up) begin
        kick_cycles++;
        check($countones(dut.kick_up ? dut.lines.ffine_kick_add : dut.lines.ffine_kick_remove) == 16, "stage_start: kick of 16 units");
        @(posedge q4);
      end
      check(kick_cycles == int'(m_len), "stage_start: kick lasts m_len q4 cycles");
    end
    wait (lock === 1'b1 || ref_cycle >= 400);
    check(lock === 1'b1, "stage_start: lock from stage 2");
    ovr_stage = 3'd0;

    // R 10 units above the true step: the ramps absorb it and the carries back learn the step
    start_case("r_off", 21, 1.0, 1'b0);
    r_carry = 6'd27;
    wait_lock("r_off");
    // Carries in acquisition are immediate, so only the ones in lock are judged here.
    carries_up = 0;
    carries_down = 0;
    wrong_steps = 0;
    repeat (3000) begin
      @(posedge ref_clk);
      model.drift_ps += 0.002;
    end
    repeat (6000) begin
      @(posedge ref_clk);
      model.drift_ps -= 0.002;
    end
    run_cycles(300);
    begin
      int learned;
      learned = 0;
      for (int k = 0; k < 63; k++)
        if (dut.filter.r_table[k] != 6'd27) begin
          learned++;
          $display("  R of step %0d learned as %0d", k, dut.filter.r_table[k]);
          check(dut.filter.r_table[k] >= 6'd13 && dut.filter.r_table[k] <= 6'd21, "r_off: learned R within 4 units of 17.1");
        end
      $display("  carries up %0d, down %0d, wrong-sign steps %0d", carries_up, carries_down, wrong_steps);
      check(learned > 0, "r_off: R learned after a ramp");
    end
    check(carries_up >= 1 && carries_down >= 1, "r_off: carries each way in lock");
    check(wrong_steps == 0, "r_off: no wrong-sign step of the integral path");
    check(lock === 1'b1 && lock_falls == 0, "r_off: lock held");
    r_carry = 6'd17;

    $display("filter_failures = %0d", failures);
    $display("filter_cases = %0d", cases);
    $finish;
  end

endmodule
