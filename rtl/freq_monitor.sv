// Frequency check for loss of lock: CK divided by four against 8N and q4 against 64P, both over 64 reference cycles.
`timescale 1ns/1ps
module freq_monitor (
  input  logic       ref_clk,
  input  logic       rstb,                 // raw reset, for the ripple and its synchroniser
  input  logic       rstb_ref,             // reset released in the ref domain
  input  logic       ck_mon,               // CK, fdco/2
  input  logic       align,                // start a new window now and forget the last count
  input  logic [11:0] total,               // q4 edges up to two ref edges back
  input  logic [4:0] n,
  input  logic [2:0] p,
  input  logic [2:0] freq_tol,             // allowed count error
  output logic       freq_ok
);

  localparam int AGE_LIMIT = 80;           // ref cycles without a count before freq_ok falls

  // RIPPLE DIVIDER

  // The ripple is reset straight from rstb. Its release may race ck_mon, which moves
  // the first count by one at most.
  logic half_rate, quarter_rate;

  always_ff @(posedge ck_mon or negedge rstb)
    if (!rstb)
      half_rate <= 1'b0;
    else
      half_rate <= ~half_rate;

  always_ff @(negedge half_rate or negedge rstb)
    if (!rstb)
      quarter_rate <= 1'b0;
    else
      quarter_rate <= ~quarter_rate;

  // COUNTER ON FDCO/8

  logic       rstb_mon, window_s, window_seen, count_toggle;
  logic       window_toggle;
  logic [7:0] count, held_count;

  pll_sync reset_mon  (.clk(quarter_rate), .rstb(rstb),     .d(1'b1),          .q(rstb_mon));
  pll_sync sync_window(.clk(quarter_rate), .rstb(rstb_mon), .d(window_toggle), .q(window_s));

  always_ff @(posedge quarter_rate or negedge rstb_mon)
    if (!rstb_mon) begin
      window_seen  <= 1'b0;
      count        <= '0;
      held_count   <= '0;
      count_toggle <= 1'b0;
    end else begin
      window_seen <= window_s;
      if (window_s != window_seen) begin
        held_count   <= count;
        count        <= 8'd1;
        count_toggle <= ~count_toggle;
      end else if (count != 8'hff) begin
        count <= count + 8'd1;
      end
    end

  // REFERENCE DOMAIN

  logic       count_s, count_seen, discard;
  logic [5:0] window;
  logic [6:0] age;
  logic [8:0] expected, error;
  logic [8:0] frames_expected, frames_error;
  logic [11:0] frames, frames_mark;
  logic [1:0] mark_due;                    // a window ended one and two ref edges back
  logic       frames_fresh, frames_ok;

  pll_sync sync_count (.clk(ref_clk), .rstb(rstb_ref), .d(count_toggle), .q(count_s));

  assign expected = {1'b0, n, 3'b000};
  assign error    = ({1'b0, held_count} > expected) ? {1'b0, held_count} - expected : expected - {1'b0, held_count};

  // A divider that slips to a wrong S or P in lock leaves the ring at 8N on the CK count, because
  // the slipping phase gives the bbpd no net sign. The same window therefore also counts q4,
  // which has P edges a frame, and so 64P while fb stays on ref. total lags by two ref edges,
  // so each window's q4 count is read two edges after the window ends.
  assign frames          = total - frames_mark;
  assign frames_expected = {p, 6'd0};
  assign frames_error    = (frames[8:0] > frames_expected) ? frames[8:0] - frames_expected : frames_expected - frames[8:0];

  // held_count is read two ref cycles after it settled, through the toggle's synchroniser.
  // An align at the hand-over cuts the running window short, so the count it closes is dropped
  // and the first count of the loop covers 64 cycles of its own.
  always_ff @(posedge ref_clk or negedge rstb_ref)
    if (!rstb_ref) begin
      window        <= '0;
      window_toggle <= 1'b0;
      count_seen    <= 1'b0;
      discard       <= 1'b1;
      age           <= '0;
      freq_ok       <= 1'b0;
      mark_due      <= '0;
      frames_mark   <= '0;
      frames_fresh  <= 1'b1;
      frames_ok     <= 1'b0;
    end else if (align) begin
      window        <= '0;
      window_toggle <= ~window_toggle;
      discard       <= 1'b1;
      age           <= '0;
      freq_ok       <= 1'b0;
      mark_due      <= 2'b01;
      frames_fresh  <= 1'b1;
      frames_ok     <= 1'b0;
    end else begin
      window <= window + 6'd1;
      if (window == 6'd63)
        window_toggle <= ~window_toggle;

      // q4 count, ready before the CK count of the same window returns
      mark_due <= {mark_due[0], window == 6'd63};
      if (mark_due[1]) begin
        frames_mark  <= total;
        frames_fresh <= 1'b0;
        frames_ok    <= !frames_fresh && frames[11:9] == 3'd0 && frames_error <= {6'd0, freq_tol};
      end

      if (count_s != count_seen) begin
        count_seen <= count_s;
        age        <= '0;
        discard    <= 1'b0;
        if (!discard)
          freq_ok <= error <= {6'd0, freq_tol} && frames_ok;
      end else if (age != 7'(AGE_LIMIT)) begin
        age <= age + 7'd1;
      end else begin
        freq_ok <= 1'b0;
      end
    end

endmodule
