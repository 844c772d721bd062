// Reference timeout in the q4 domain, for a ref that stops while the ring runs.
`timescale 1ns/1ps
module ref_watch (
  input  logic q4,
  input  logic rstb_q4,
  input  logic ref_toggle,               // flips at every ref edge
  input  logic lock,
  output logic ref_lost
);

  localparam logic [4:0] TIMEOUT = 5'd31; // q4 cycles without a ref edge

  logic       ref_s, ref_seen, lock_s;
  logic [4:0] timer;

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
      else if (timer != TIMEOUT)
        timer <= timer + 5'd1;
      if (timer == TIMEOUT)
        ref_lost <= 1'b1;
      else if (!lock_s)
        ref_lost <= 1'b0;
    end

endmodule
