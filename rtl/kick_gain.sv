// Tracking kick steered to hold a set rate of decision changes, which fixes the loop gain against the ring's noise.
`timescale 1ns/1ps
module kick_gain #(
  parameter int FRAC       = 5,                  // level bits below one fine-fine unit
  parameter int WINDOW_LOG = 6,                  // decisions in a counting window
  parameter int BOOST_RUN  = 12,                 // run of equal decisions that doubles the kick, twice this quadruples it before lock
  parameter int FLOOR      = 4                   // least ratio of the kick's phase step to the integral's
) (
  input  logic       ref_clk,
  input  logic       rstb,
  input  logic       clear,                      // new sequence: the level follows kp again
  input  logic       active,                     // a decision arrives at this edge
  input  logic       tracking,                   // stage 4 before and after this edge
  input  logic       locked,                     // the lock flag
  input  logic       changed,
  input  logic [5:0] run_next,                   // run of equal decisions with this one
  input  logic [2:0] kp,
  input  logic [4:0] n,
  input  logic [2:0] kick_len,                   // q4 cycles of the tracking kick
  input  logic [2:0] ki_shift,
  input  logic [5:0] target,                     // changes a window, 0 holds the kick at kp

  output logic [3:0] kick                        // fine-fine units of this decision's tracking kick
);

  localparam int LEVEL_W = 4 + FRAC;
  localparam logic [LEVEL_W-1:0] LEVEL_MAX = LEVEL_W'((15 << FRAC) - 1);  // the dithered kick stays within 15

  logic [LEVEL_W-1:0]    level;
  logic [FRAC-1:0]       dither;
  logic [WINDOW_LOG-1:0] window;
  logic [WINDOW_LOG:0]   changes;
  logic                  adapted;                // the level has left kp

  // WINDOW
  // Each window moves the level by the shortfall of changes against the target, in steps of
  // 2^-FRAC units. Few changes mean long runs, a loop gain that is low against the noise, so the
  // kick grows.
  logic                      window_end;
  logic [WINDOW_LOG:0]       changes_n;
  logic signed [LEVEL_W+1:0] stepped;
  logic [LEVEL_W-1:0]        level_n;

  assign window_end = active && tracking && target != 6'd0 && &window;
  assign changes_n  = changes + {{WINDOW_LOG{1'b0}}, changed};

  // FLOOR
  // A step down is taken only while the level stays at one unit or more and the kick's phase step
  // (4 level kick_len u) stays at least FLOOR times the integral's (N u 2^-ki_shift). A ring far
  // quieter than the kick keeps the decisions changing at any kick, and the level then sits on
  // the floor. Below about three times the integral a drifting period grows the limit cycle into
  // runs that drop lock, and a kick dithered under one unit let the carry-ramp dither step the
  // period against the decisions.
  function automatic logic above_floor(input logic [LEVEL_W-1:0] value);
    logic [LEVEL_W+12:0] product;
    product     = ((LEVEL_W+13)'(value) * (LEVEL_W+13)'(kick_len)) << (4'(ki_shift) + 4'd2);
    above_floor = product >= (LEVEL_W+13)'(FLOOR) * (LEVEL_W+13)'({n, FRAC'(0)});
  endfunction

  always_comb begin
    stepped = $signed({2'b00, level}) + $signed((LEVEL_W+2)'(target)) - $signed((LEVEL_W+2)'(changes_n));
    if (stepped > $signed({2'b00, LEVEL_MAX}))
      level_n = LEVEL_MAX;
    else if (stepped >= $signed({2'b00, level}) ||
             (stepped >= $signed((LEVEL_W+2)'(1 << FRAC)) && above_floor(LEVEL_W'(stepped))))
      level_n = LEVEL_W'(stepped);
    else
      level_n = level;
  end

  // BOOST
  // A long run means the phase is slewing after a burst of flicker wander, so the kick is doubled
  // until the decision flips. Without it a loop set to the target lost lock at a few runs in ten
  // thousand cycles at ss.
  // Before lock a run of twice BOOST_RUN quadruples the kick. Stage 3 can hand over with its
  // integral a unit off, which at ss is 7 to 16 ps of phase a reference cycle against a doubled
  // kick of one unit, 4.4 to 5.2 ps, while the level is still at kp, so the phase would swing in
  // runs of 35 to 61 decisions until the integral caught up. In lock the kick is not quadrupled,
  // so the loop's transfer and jitter stay those of the steered level.
  logic [LEVEL_W:0]   doubled;
  logic [LEVEL_W+1:0] quadrupled;
  logic [LEVEL_W-1:0] kick_level;

  assign doubled    = {level, 1'b0};
  assign quadrupled = {level, 2'b00};
  always_comb begin
    if (run_next < 6'(BOOST_RUN))
      kick_level = level;
    else if (locked || run_next < 6'(2 * BOOST_RUN))
      kick_level = (doubled > {1'b0, LEVEL_MAX}) ? LEVEL_MAX : LEVEL_W'(doubled);
    else
      kick_level = (quadrupled > {2'b00, LEVEL_MAX}) ? LEVEL_MAX : LEVEL_W'(quadrupled);
  end

  // LEVEL
  always_ff @(posedge ref_clk or negedge rstb)
    if (!rstb) begin
      level   <= LEVEL_W'(1 << FRAC);
      adapted <= 1'b0;
      window  <= '0;
      changes <= '0;
    end else begin
      if (clear || target == 6'd0) begin
        level   <= {1'b0, kp, FRAC'(0)};
        adapted <= 1'b0;
      end else if (window_end) begin
        level   <= level_n;
        adapted <= 1'b1;
      end else if (!adapted) begin
        level   <= {1'b0, kp, FRAC'(0)};
      end

      if (!active || !tracking || target == 6'd0) begin
        window  <= '0;
        changes <= '0;
      end else begin
        window  <= window + 1'b1;
        changes <= window_end ? '0 : changes_n;
      end
    end

  // DITHER
  // The fraction of the level goes onto the kick by a first-order sigma-delta, one step a
  // decision, so the mean kick follows the level between whole units. The kick is combinational,
  // so the code lines registered at this edge take the kick of this decision and its run.
  logic [3:0]      kick_n;
  logic [FRAC-1:0] dither_n;

  assign {kick_n, dither_n} = kick_level + {4'd0, dither};
  assign kick = (target == 6'd0) ? {1'b0, kp} : kick_n;

  always_ff @(posedge ref_clk or negedge rstb)
    if (!rstb)
      dither <= '0;
    else if (target == 6'd0)
      dither <= '0;
    else if (active)
      dither <= dither_n;

endmodule
