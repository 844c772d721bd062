// Reference timeout in the q4 domain, for a ref that stops while the ring runs.
`timescale 1ns/1ps
module ref_watch (
  input  logic       q4,
  input  logic       rstb_q4,
  input  logic       ref_toggle,         // flips at every ref edge
  input  logic [2:0] p,                  // q4 cycles a reference cycle in lock
  input  logic       lock,
  output logic       ref_lost
);

  // TIMEOUT
  // The timeout is six reference cycles of q4, 6P + 1 q4 cycles, so it takes the same time at
  // every N. A fixed 31 cycles took 440 ns with the synchroniser at N = 14, so lock stood through
  // a stop of ten reference cycles. P is held at 3 or more because q4 runs at fdco/4 in the
  // searches, up to 14 cycles a reference cycle in band 15 at ff.
  logic [2:0] frame;
  logic [5:0] timeout;

  assign frame   = (p < 3'd3) ? 3'd3 : p;
  assign timeout = 6'd6 * {3'd0, frame} + 6'd1;

  logic       ref_s, ref_seen, lock_s;
  logic [5:0] timer;

  pll_sync sync_ref  (.clk(q4), .rstb(rstb_q4), .d(ref_toggle), .q(ref_s));
  pll_sync sync_lock (.clk(q4), .rstb(rstb_q4), .d(lock),       .q(lock_s));

  // The timeout stays set until the reference domain has dropped lock, because that domain
  // can only see it once ref runs again.
  always_ff @(posedge q4 or negedge rstb_q4)
    if (!rstb_q4) begin
      ref_seen <= 1'b0;
      timer    <= '0;
      ref_lost <= 1'b0;
    end else begin
      ref_seen <= ref_s;
      if (ref_s != ref_seen)
        timer <= '0;
      else if (timer < timeout)
        timer <= timer + 6'd1;
      if (timer >= timeout)
        ref_lost <= 1'b1;
      else if (!lock_s)
        ref_lost <= 1'b0;
    end

endmodule
