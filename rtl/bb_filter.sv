// Bang-bang PI filter: staged gains, fine-fine integral with ramped carries into fine, and R learned for each fine step.
`timescale 1ns/1ps
module bb_filter #(
  parameter int FRAC  = 6,                       // integral bits below one fine-fine unit
  parameter int ACC_W = 9 + FRAC,
  parameter int RAMP_LOG = 9                     // a carry ramp lasts 2^RAMP_LOG ref cycles
) (
  input  logic                    ref_clk,
  input  logic                    rstb,

  input  logic                    start,         // load the integral and stage, clear the history
  input  logic [6:0]              start_base,
  input  logic [FRAC-1:0]         start_frac,
  input  logic [2:0]              start_stage,
  input  logic                    fine_load,
  input  logic [5:0]              fine_value,
  input  logic                    r_clear,       // every R back to r_carry
  input  logic                    active,        // a decision arrives at this edge
  input  logic                    restage,       // back to stage 0 with the codes kept
  input  logic                    step_back,     // back one stage with the codes kept
  input  logic                    early,

  input  logic [5:0]              r_carry,
  input  logic [2:0]              ki_shift,
  input  logic [2:0]              ki_acq,
  input  logic [2:0]              settle_run,
  input  logic [7:0]              kick_units,    // fine-fine kick of this stage, stages 1 to 3
  input  logic [2:0]              kick_len,      // q4 cycles of this stage's kick
  input  logic [2:0]              p,
  input  logic [4:0]              n,
  input  logic [5:0]              track_low,
  input  logic [6:0]              track_high,

  output logic [5:0]              fine_code,
  output logic [5:0]              fine_next,
  output logic [6:0]              base_next,     // ffine count of the integral, 0 to 64
  output logic signed [ACC_W-1:0] acc,
  output logic [2:0]              stage,
  output logic [2:0]              stage_next,
  output logic                    changed,       // this decision differs from the last
  output logic [5:0]              run_next,      // run of equal decisions with this one
  output logic                    fine_end,      // a carry found fine at 0 or 63 before tracking
  output logic                    ramp_on,
  output logic                    ramp_next,
  output logic                    ramp_up_next,  // the ramp moves fine up and the base up by R
  output logic [5:0]              ramp_size_next,
  output logic [7:0]              ramp_level
);

  localparam logic [2:0] TRACK = 3'd4;
  localparam int DRIFT_W = 20;
  localparam logic [4:0] LEARN_DELAY = 5'd16;   // ref cycles after a ramp before R is read
  localparam logic [5:0] R_MIN = 6'd4;
  localparam logic [5:0] R_MAX = 6'd48;
  localparam logic [6:0] HYSTERESIS = 7'd6;      // fine-fine units between the two carry edges, less R

  // HISTORY
  logic                      have_prev, early_prev;
  logic [5:0]                run_len;
  logic [1:0]                short_runs;
  logic signed [DRIFT_W-1:0] drift, last_turn, prev_turn;
  logic                      step_pending;
  logic [5:0]                step_wait;
  logic [5:0]                last_run, prev_run; // the last two complete runs
  logic                      last_late;          // the last complete run was of late decisions

  // CARRY STATE
  logic                      ramp_up;
  logic [5:0]                ramp_size;
  logic [5:0]                r_table [63];       // fine-fine units of the step from code k to k + 1
  logic signed [ACC_W-1:0]   ramp_start;         // integral when the ramp began
  logic [4:0]                learn_wait;
  logic [5:0]                learn_index;
  logic                      learn_up;

  // GAINS
  // Toward tracking the integral gain halves a stage.
  function automatic logic [9:0] stage_ki(input logic [2:0] stage_now);
    if (stage_now == 3'd0)
      stage_ki = {1'b0, ki_acq, 6'd0};
    else
      stage_ki = (10'd64 >> ki_shift) << (TRACK - stage_now);
  endfunction

  // NEXT STATE
  logic                      have_prev_n, early_prev_n, step_pending_n, last_late_n;
  logic [5:0]                last_run_n, prev_run_n;
  logic signed [DRIFT_W-1:0] kick_mean;
  logic [5:0]                run_len_n, step_wait_n, fine_code_n;
  logic [1:0]                short_runs_n;
  logic signed [DRIFT_W-1:0] drift_n, last_turn_n, prev_turn_n;
  logic signed [DRIFT_W-1:0] delta, mean;
  logic signed [ACC_W+1:0]   acc_i, shift;
  logic signed [ACC_W-1:0]   acc_n, ramp_start_n;
  logic [2:0]                stage_n;
  logic                      ramp_on_n, ramp_up_n, fine_end_n;
  logic [5:0]                ramp_size_n, learn_index_n;
  logic [RAMP_LOG-1:0]       ramp_count, ramp_count_n;
  logic [4:0]                learn_wait_n;
  logic                      learn_up_n, learn_now;
  logic signed [9:0]         base_i;
  logic [5:0]                r_down, r_up, r_start;
  logic [6:0]                centre, low_edge, high_edge;
  logic signed [ACC_W+1:0]   learned_i;

  // RUNS
  always_comb begin
    have_prev_n  = have_prev;
    early_prev_n = early_prev;
    run_len_n    = run_len;
    last_run_n   = last_run;
    prev_run_n   = prev_run;
    last_late_n  = last_late;
    changed      = 1'b0;
    if (start) begin
      have_prev_n = 1'b0;
      run_len_n   = '0;
      last_run_n  = '0;
      prev_run_n  = '0;
    end else if (active) begin
      changed      = have_prev && early != early_prev;
      run_len_n    = changed ? 6'd1 : (run_len == 6'd63) ? run_len : run_len + 6'd1;
      have_prev_n  = 1'b1;
      early_prev_n = early;
      if (changed) begin
        last_run_n  = run_len;
        prev_run_n  = last_run;
        last_late_n = !early_prev;
      end
    end
  end

  // KICK MEAN
  // Over a limit cycle the kick adds kick x (its ring cycles / N) x the mean decision to the
  // integral's own frequency, so the steps out of stages 2 and 3 carry that into the integral.
  // The mean decision is taken over the last two complete runs, late +1 and early -1 as for the
  // integral. A kick that reaches the frame's last position is cut half a q4 cycle early
  // (kick_timer). The steps out of stages 0 and 1 carry nothing: their long kicks on a graded
  // fine-fine tier, and runs that are still unequal from the pull-in, moved a centred integral
  // by units and left the loop unlocked at N = 21 on the ff table.
  always_comb begin
    logic [5:0]         late_len, early_len;
    logic [7:0]         size;
    logic [4:0]         cycles;
    logic signed [7:0]  imbalance;
    logic signed [27:0] product;
    logic signed [13:0] divisor;
    late_len  = last_late_n ? last_run_n : prev_run_n;
    early_len = last_late_n ? prev_run_n : last_run_n;
    size      = (stage < 3'd2) ? 8'd0 : kick_units;
    cycles    = {kick_len, 2'b00} - (({1'b0, kick_len} + 4'd1 >= {1'b0, p}) ? 5'd2 : 5'd0);
    imbalance = $signed({2'b00, late_len}) - $signed({2'b00, early_len});
    product   = $signed({14'd0, size, 6'd0}) * $signed({23'd0, cycles}) * 28'(imbalance);
    divisor   = $signed({1'b0, 13'(n) * (13'(late_len) + 13'(early_len))});
    kick_mean = (divisor == 14'sd0 || kick_len == 3'd0) ? '0 : DRIFT_W'(product / 28'(divisor));
  end

  always_comb begin
    short_runs_n   = short_runs;
    drift_n        = drift;
    last_turn_n    = last_turn;
    prev_turn_n    = prev_turn;
    step_pending_n = step_pending;
    step_wait_n    = step_wait;
    stage_n        = stage;
    fine_code_n    = fine_code;
    acc_i          = (ACC_W+2)'(acc);
    ramp_on_n      = ramp_on;
    ramp_up_n      = ramp_up;
    ramp_size_n    = ramp_size;
    ramp_count_n   = ramp_count;
    ramp_start_n   = ramp_start;
    learn_wait_n   = learn_wait;
    learn_index_n  = learn_index;
    learn_up_n     = learn_up;
    learn_now      = 1'b0;
    fine_end_n     = 1'b0;
    delta          = '0;
    mean           = '0;
    shift          = '0;
    base_i         = '0;

    if (fine_load)
      fine_code_n = fine_value;

    if (start) begin
      acc_i          = (ACC_W+2)'({start_base, start_frac});
      stage_n        = (start_stage > TRACK) ? TRACK : start_stage;
      short_runs_n   = '0;
      step_pending_n = 1'b0;
      step_wait_n    = '0;
      last_turn_n    = drift;
      prev_turn_n    = drift;
      ramp_on_n      = 1'b0;
      ramp_count_n   = '0;
      learn_wait_n   = '0;
    end else if (active) begin
      // TURNING POINTS
      if (changed) begin
        last_turn_n  = drift;
        prev_turn_n  = last_turn;
        short_runs_n = (run_len > {3'd0, settle_run}) ? 2'd0 : (short_runs == 2'd3) ? short_runs : short_runs + 2'd1;
      end

      // STAGE STEPS
      // A stage is settled when its runs end short: three in a row in acquisition, because the
      // mean of its first overshoot is biased, and two in the later stages, because one short
      // run can pass on an integral that is still a few units off.
      if (stage != TRACK && changed && run_len <= {3'd0, settle_run} && (short_runs_n == ((stage == 3'd0) ? 2'd3 : 2'd2))) begin
        step_pending_n = 1'b1;
        step_wait_n    = (run_len > 6'd2) ? run_len - 6'd2 : 6'd0;
      end else if (step_wait != 6'd0) begin
        step_wait_n = step_wait - 6'd1;
      end

      // The gains step when the phase should next cross zero, two cycles of loop latency before
      // the flip that a repeat of the last run would bring. The integral is then loaded with the
      // mean of the last peak and trough, which stands for both, and the kick's mean.
      if (step_pending_n && (step_wait_n == 6'd0 || (changed && step_pending))) begin
        mean           = ((last_turn_n + prev_turn_n) >>> 1) + kick_mean;
        delta          = mean - drift;
        stage_n        = stage + 3'd1;
        last_turn_n    = mean;
        prev_turn_n    = mean;
        step_pending_n = 1'b0;
        step_wait_n    = '0;
        short_runs_n   = '0;
      end else begin
        // During a ramp the integral runs at the stage-3 gain, so it can follow the residue of
        // an R that is several units off while the tracking kick holds the phase.
        delta = early ? -(DRIFT_W'(stage_ki(ramp_on ? 3'd3 : stage))) : DRIFT_W'(stage_ki(ramp_on ? 3'd3 : stage));
      end

      if (restage) begin
        stage_n        = 3'd0;
        step_pending_n = 1'b0;
        step_wait_n    = '0;
        short_runs_n   = '0;
        ramp_on_n      = 1'b0;
        ramp_count_n   = '0;
        learn_wait_n   = '0;
      end else if (step_back && stage_n != 3'd0) begin
        stage_n        = stage_n - 3'd1;
        step_pending_n = 1'b0;
        step_wait_n    = '0;
        short_runs_n   = '0;
      end

      drift_n = drift + delta;
      acc_i   = (ACC_W+2)'(acc) + (ACC_W+2)'(delta);
      base_i  = 10'(acc_i >>> FRAC);

      // CARRIES
      // Before tracking a carry is applied at once. Under tracking gains it is a ramp: the
      // q4-domain dither moves fine and the base together with a density that rises over
      // 2^RAMP_LOG reference cycles, so a wrong R only shows as a slow frequency error.
      // A ramp moves the base by three quarters of R. The integral takes up the rest during
      // the ramp, toward the inside of the window where it has room, even when R is set a
      // few units too high. Outside the carry edge the base would run out of lines.
      if (ramp_on && !restage) begin
        ramp_count_n = ramp_count + 1'b1;
        if (&ramp_count) begin
          ramp_on_n     = 1'b0;
          ramp_count_n  = '0;
          fine_code_n   = ramp_up ? fine_code + 6'd1 : fine_code - 6'd1;
          shift         = (ACC_W+2)'({ramp_size, 6'd0});
          acc_i         = ramp_up ? acc_i + shift : acc_i - shift;
          learn_wait_n  = LEARN_DELAY;
          learn_index_n = ramp_up ? fine_code : fine_code - 6'd1;
          learn_up_n    = ramp_up;
        end
      end else if (base_i > $signed({3'd0, high_edge})) begin
        if (fine_code == 6'd0) begin
          // blocked carry: the integral holds
          acc_i      = (ACC_W+2)'(acc);
          drift_n    = drift;
          fine_end_n = stage_n != TRACK;
        end else if (stage_n == TRACK && !restage) begin
          ramp_on_n    = 1'b1;
          ramp_up_n    = 1'b0;
          ramp_size_n  = r_down - (r_down >> 2);
          ramp_count_n = 1;
          ramp_start_n = ACC_W'(acc_i);
        end else begin
          fine_code_n = fine_code - 6'd1;
          acc_i       = acc_i - (ACC_W+2)'({r_down, 6'd0});
          fine_end_n  = fine_code == 6'd1;
        end
      end else if (base_i < $signed({3'd0, low_edge})) begin
        if (fine_code == 6'd63) begin
          acc_i      = (ACC_W+2)'(acc);
          drift_n    = drift;
          fine_end_n = stage_n != TRACK;
        end else if (stage_n == TRACK && !restage) begin
          ramp_on_n    = 1'b1;
          ramp_up_n    = 1'b1;
          ramp_size_n  = r_up - (r_up >> 2);
          ramp_count_n = 1;
          ramp_start_n = ACC_W'(acc_i);
        end else begin
          fine_code_n = fine_code + 6'd1;
          acc_i       = acc_i + (ACC_W+2)'({r_up, 6'd0});
          fine_end_n  = fine_code == 6'd62;
        end
      end

      // R LEARNING
      // After the ramp and a short settle the integral has absorbed the residue of the old R,
      // so its distance from where the ramp began is the true step.
      if (learn_wait != 5'd0 && !restage && !ramp_on_n) begin
        learn_wait_n = learn_wait - 5'd1;
        learn_now    = learn_wait == 5'd1;
      end
    end
  end

  assign r_start = (r_carry < R_MIN) ? R_MIN : (r_carry > R_MAX) ? R_MAX : r_carry;

  assign r_down = (fine_code == 6'd0) ? r_table[0] : r_table[fine_code - 6'd1];
  assign r_up   = (fine_code == 6'd63) ? r_table[62] : r_table[fine_code];

  // CARRY EDGES
  // The edges are track_low and track_high, moved out from their centre where the R of the step
  // to be carried across would not fit between them with a few units of hysteresis. A fixed wide
  // window would take away the room outside the edges that the base needs during a ramp, for
  // the drift and for the residue of a wrong R. With 3 units of hysteresis a count that settled
  // within 2 units of an edge carried back and forth at every few decisions where R was near the
  // window's width (ss, N = 15 and 16, R 30.5), so the hysteresis is 6 units.
  always_comb begin
    logic [7:0] half_up, half_down, wide_high;
    centre    = 7'(({1'b0, track_high} + {2'd0, track_low}) >> 1);
    half_up   = ({2'd0, r_up} + {1'b0, HYSTERESIS}) >> 1;
    half_down = ({2'd0, r_down} + {1'b0, HYSTERESIS}) >> 1;
    wide_high = {1'b0, centre} + half_down;
    low_edge  = ({1'b0, centre} < half_up) ? 7'd0 : 7'({1'b0, centre} - half_up);
    if ({1'b0, track_low} < low_edge)
      low_edge = {1'b0, track_low};
    high_edge = (wide_high > 8'd63) ? 7'd63 : 7'(wide_high);
    if (track_high > high_edge)
      high_edge = track_high;
  end

  assign learned_i = learn_up ? (ACC_W+2)'(acc) - (ACC_W+2)'(ramp_start) : (ACC_W+2)'(ramp_start) - (ACC_W+2)'(acc);

  // The integral stays inside the fine-fine range, with room for a ramp.
  assign acc_n = (acc_i < 0) ? '0 : (acc_i > (ACC_W+2)'(64 << FRAC) - 1) ? ACC_W'((64 << FRAC) - 1) : ACC_W'(acc_i);

  // REGISTERS
  always_ff @(posedge ref_clk or negedge rstb)
    if (!rstb) begin
      have_prev    <= 1'b0;
      early_prev   <= 1'b0;
      run_len      <= '0;
      short_runs   <= '0;
      drift        <= '0;
      last_turn    <= '0;
      prev_turn    <= '0;
      step_pending <= 1'b0;
      step_wait    <= '0;
      last_run     <= '0;
      prev_run     <= '0;
      last_late    <= 1'b0;
      stage        <= '0;
      fine_code    <= 6'd32;
      acc          <= ACC_W'(32 << FRAC);
      ramp_on      <= 1'b0;
      ramp_up      <= 1'b0;
      ramp_size    <= '0;
      ramp_count   <= '0;
      ramp_start   <= '0;
      learn_wait   <= '0;
      learn_index  <= '0;
      learn_up     <= 1'b0;
      fine_end     <= 1'b0;
    end else begin
      have_prev    <= have_prev_n;
      early_prev   <= early_prev_n;
      run_len      <= run_len_n;
      short_runs   <= short_runs_n;
      drift        <= drift_n;
      last_turn    <= last_turn_n;
      prev_turn    <= prev_turn_n;
      step_pending <= step_pending_n;
      step_wait    <= step_wait_n;
      last_run     <= last_run_n;
      prev_run     <= prev_run_n;
      last_late    <= last_late_n;
      stage        <= stage_n;
      fine_code    <= fine_code_n;
      acc          <= acc_n;
      ramp_on      <= ramp_on_n;
      ramp_up      <= ramp_up_n;
      ramp_size    <= ramp_size_n;
      ramp_count   <= ramp_count_n;
      ramp_start   <= ramp_start_n;
      learn_wait   <= learn_wait_n;
      learn_index  <= learn_index_n;
      learn_up     <= learn_up_n;
      fine_end     <= fine_end_n;
    end

  always_ff @(posedge ref_clk or negedge rstb)
    if (!rstb) begin
      for (int k = 0; k < 63; k++)
        r_table[k] <= 6'd17;
    end else if (r_clear) begin
      for (int k = 0; k < 63; k++)
        r_table[k] <= r_start;
    end else if (learn_now) begin
      r_table[learn_index] <= (learned_i >>> FRAC < (ACC_W+2)'(R_MIN)) ? R_MIN :
                              (learned_i >>> FRAC > (ACC_W+2)'(R_MAX)) ? R_MAX : 6'(learned_i >>> FRAC);
    end

  // OUTPUTS
  assign fine_next  = fine_code_n;
  assign base_next  = 7'(acc_n >>> FRAC);
  assign stage_next = stage_n;
  assign run_next   = run_len_n;
  assign ramp_next      = ramp_on_n;
  assign ramp_level     = ramp_count[RAMP_LOG-1 -: 8];
  assign ramp_up_next   = ramp_up_n;
  assign ramp_size_next = ramp_size_n;

endmodule
