// Fine-code FLL on the free-running q4 count, with windows that double from 8 to 64 reference cycles.
`timescale 1ns/1ps
module fine_fll (
  input  logic        ref_clk,
  input  logic        rstb,
  input  logic        abort,              // N was written: stop without a result
  input  logic        start,              // pulse, with the ring running at its band
  input  logic [4:0]  n,
  input  logic [11:0] total,
  input  logic [5:0]  fine,               // the code in use
  output logic        fine_load,          // take fine_value at this edge
  output logic [5:0]  fine_value,
  output logic        done                // pulse after the last window
);

  // Fine codes for one oscillator cycle of count error in one reference cycle, in 1/16 code,
  // for a nominal fine step of 7 ps: 16 / (N^2 7 ps 25 MHz).
  function automatic logic [9:0] gain(input logic [4:0] divide);
    case (divide)
      5'd14:   gain = 10'd466;
      5'd15:   gain = 10'd406;
      5'd16:   gain = 10'd357;
      5'd17:   gain = 10'd316;
      5'd18:   gain = 10'd282;
      5'd19:   gain = 10'd253;
      5'd20:   gain = 10'd229;
      5'd21:   gain = 10'd207;
      default: gain = (divide < 5'd14) ? 10'd466 : 10'd207;
    endcase
  endfunction

  logic        busy;
  logic [1:0]  step;                      // windows of 8, 16, 32 and 64 cycles
  logic [6:0]  tick;
  logic [11:0] mark;

  // ERROR AND STEP
  // The error is 4 count - N W oscillator cycles, positive when the ring is fast, which more
  // keepers correct.
  logic [2:0]         window_log;
  logic [6:0]         window;
  logic [11:0]        count;
  logic signed [14:0] error;
  logic signed [25:0] product, rounded;
  logic signed [8:0]  delta, moved;
  logic               beyond;

  always_comb begin
    window_log = 3'd3 + {1'b0, step};
    window     = 7'd1 << window_log;
    count      = total - mark;
    error      = $signed({1'b0, count, 2'b00}) - $signed(15'(n) << window_log);
    product    = 26'(error) * $signed({16'd0, gain(n)});
    rounded    = (product + (26'sd1 <<< ({1'b0, window_log} + 4'd3))) >>> ({1'b0, window_log} + 4'd4);
    delta      = (rounded > 26'sd63) ? 9'sd63 : (rounded < -26'sd63) ? -9'sd63 : 9'(rounded);
    moved      = $signed({3'b000, fine}) + delta;
    fine_value = (moved < 9'sd0) ? 6'd0 : (moved > 9'sd63) ? 6'd63 : 6'(moved);
    fine_load  = busy && !abort && tick == window + 7'd2;

    // A window counted at an end code that still asks to go past it by more than two counts of
    // q4 ends the FLL early. Every later window would find the same end, so the pinned test that
    // follows gives the answer of the full FLL about a hundred cycles sooner.
    beyond = (fine == 6'd63 && error > 15'sd8) || (fine == 6'd0 && error < -15'sd8);
  end

  // SEQUENCE
  // The code lines are registered from the code that is loaded at this edge, so the count read
  // at tick 2 and at tick W + 2 covers W whole cycles at the new code, and a window costs W + 3.
  always_ff @(posedge ref_clk or negedge rstb)
    if (!rstb) begin
      busy       <= 1'b0;
      step       <= '0;
      tick       <= '0;
      mark       <= '0;
      done       <= 1'b0;
    end else if (abort) begin
      busy <= 1'b0;
      done <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        busy <= 1'b1;
        step <= '0;
        tick <= '0;
      end else if (busy) begin
        tick <= tick + 7'd1;
        if (tick == 7'd2)
          mark <= total;
        if (fine_load) begin
          tick       <= '0;
          step       <= step + 2'd1;
          if (step == 2'd3 || beyond) begin
            busy <= 1'b0;
            done <= 1'b1;
          end
        end
      end
    end

endmodule
