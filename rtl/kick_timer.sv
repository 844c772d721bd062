// q4-domain half of the filter: the kick timed by the prescaler's position, and the fraction and carry-ramp dithers.
`timescale 1ns/1ps
module kick_timer #(
  parameter int FRAC = 6
) (
  input  logic            q4,
  input  logic            rstb_q4,
  input  logic            restart,        // holds the prescaler, and with it q4, in its reload state
  input  logic            early,          // straight from the bbpd retiming flop
  input  logic [2:0]      p,

  // from the reference domain, taken when update toggles
  input  logic            update,
  input  logic            enable,
  input  logic [2:0]      kick_len,
  input  logic [FRAC-1:0] fraction,
  input  logic            ramp_on,
  input  logic [7:0]      ramp_level,

  output logic            kick_up,        // faster: more fine-fine enables or fewer keepers
  output logic            kick_down,
  output logic            fraction_bit,
  output logic            ramp_bit
);

  // CROSSINGS
  logic update_s, update_seen, early_s;

  pll_sync sync_update (.clk(q4), .rstb(rstb_q4), .d(update), .q(update_s));
  pll_sync sync_early  (.clk(q4), .rstb(rstb_q4), .d(early),  .q(early_s));

  logic            enable_q, ramp_on_q;
  logic [2:0]      kick_len_q;
  logic [FRAC-1:0] fraction_q;
  logic [7:0]      ramp_level_q;

  // The values were registered at the ref edge before update toggled, so they are stable here.
  always_ff @(posedge q4 or negedge rstb_q4)
    if (!rstb_q4) begin
      update_seen  <= 1'b0;
      enable_q     <= 1'b0;
      kick_len_q   <= '0;
      fraction_q   <= '0;
      ramp_on_q    <= 1'b0;
      ramp_level_q <= '0;
    end else begin
      update_seen <= update_s;
      if (update_s != update_seen) begin
        enable_q     <= enable;
        kick_len_q   <= kick_len;
        fraction_q   <= fraction;
        ramp_on_q    <= ramp_on;
        ramp_level_q <= ramp_level;
      end
    end

  // PRESCALER POSITION
  // Position 0 is the first q4 edge of a frame, one clk cycle after fb rises. After restart
  // the first q4 edge is position 0, because the prescaler restarts in its reload state.
  // restart sets fresh only while q4 is stopped, so its release meets no q4 edge.
  logic       fresh, fresh_set;
  logic [2:0] position;

  assign fresh_set = restart | ~rstb_q4;

  always_ff @(posedge q4 or posedge fresh_set)
    if (fresh_set)
      fresh <= 1'b1;
    else
      fresh <= 1'b0;

  always_ff @(posedge q4 or negedge rstb_q4)
    if (!rstb_q4)
      position <= '0;
    else if (fresh || position + 3'd1 >= p)
      position <= '0;
    else
      position <= position + 3'd1;

  // KICK
  // The kick runs from position 1 for kick_len cycles. Its sign is read at position 1, because the
  // synchroniser then shows early as it was one q4 cycle before the frame, well after the bbpd
  // retimed it on the falling ref edge. Read at position 0 it would race that edge.
  logic       armed, kick_up_q, kick_down_q;
  logic [2:0] remaining;
  wire        frame_start = fresh || position + 3'd1 >= p;

  always_ff @(posedge q4 or negedge rstb_q4)
    if (!rstb_q4) begin
      armed       <= 1'b0;
      remaining   <= '0;
      kick_up_q   <= 1'b0;
      kick_down_q <= 1'b0;
    end else begin
      if (frame_start) begin
        armed       <= enable_q && kick_len_q != 3'd0;
        kick_up_q   <= 1'b0;
        kick_down_q <= 1'b0;
      end else if (armed) begin
        armed       <= 1'b0;
        remaining   <= kick_len_q - 3'd1;
        kick_up_q   <= ~early_s;
        kick_down_q <= early_s;
      end else if (remaining != 3'd0) begin
        remaining <= remaining - 3'd1;
      end else begin
        kick_up_q   <= 1'b0;
        kick_down_q <= 1'b0;
      end
    end

  // A kick still on in the frame's last sub-cycle is cut at its falling q4 edge, one clk cycle
  // before the clk edge that raises fb. Ending at the next position 0 would keep it on at the
  // ring for one clk cycle past fb, and so past the ref edge in lock.
  logic last_cut;

  always_ff @(negedge q4 or negedge rstb_q4)
    if (!rstb_q4)
      last_cut <= 1'b0;
    else
      last_cut <= !fresh && position + 3'd1 >= p;

  assign kick_up   = kick_up_q & ~last_cut;
  assign kick_down = kick_down_q & ~last_cut;

  // DITHERS
  // The integral fraction goes onto one fine-fine line by a first-order sigma-delta. Without it
  // the period moves in whole fine-fine steps, which the tracking kick cannot hold. The carry
  // ramp moves fine and the base together with a density of ramp_level / 256.
  logic [FRAC-1:0] fraction_sum;
  logic [7:0]      ramp_sum;

  always_ff @(posedge q4 or negedge rstb_q4)
    if (!rstb_q4) begin
      fraction_sum <= '0;
      fraction_bit <= 1'b0;
      ramp_sum     <= '0;
      ramp_bit     <= 1'b0;
    end else begin
      {fraction_bit, fraction_sum} <= {1'b0, fraction_sum} + {1'b0, fraction_q};
      if (ramp_on_q)
        {ramp_bit, ramp_sum} <= {1'b0, ramp_sum} + {1'b0, ramp_level_q};
      else
        {ramp_bit, ramp_sum} <= '0;
    end

endmodule
