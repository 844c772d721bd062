// Duty trim search: the flip code in each chop state, then the midpoint of the two to half a code.
`timescale 1ns/1ps
module duty_trim #(
  parameter int HOLD = 3                        // ref cycles a trial settles before its decision
) (
  input  logic              ref_clk,
  input  logic              rstb,
  input  logic              run,                // a rising edge starts a search, low aborts it
  input  logic              dcc_dec,            // 1 when the duty of outp is above 50%
  input  logic signed [6:0] centre,
  input  logic [6:0]        half_width,

  output logic signed [6:0] dtrim,
  output logic              dhalf,              // adds half a code to dtrim
  output logic              dchop,
  output logic              done,
  output logic              miss,               // a flip code at a window bound
  output logic signed [7:0] flip_chop0,         // largest code with dcc_dec low
  output logic signed [7:0] flip_chop1
);

  localparam int HOLD_W = $clog2(HOLD + 1);

  typedef enum logic {IDLE, TRIAL} state_t;

  state_t            state;
  logic              run_prev;
  logic [HOLD_W-1:0] hold;
  logic signed [8:0] below, above;              // dcc_dec known low at below, high at above
  logic signed [8:0] first, last;               // window, clamped to the trim range
  logic signed [6:0] result;
  logic              result_half;

  // WINDOW

  logic signed [8:0] window_low, window_high;

  always_comb begin
    window_low  = 9'(centre) - $signed({2'b00, half_width});
    window_high = 9'(centre) + $signed({2'b00, half_width});
    if (window_low < -9'sd64)
      window_low = -9'sd64;
    if (window_high > 9'sd63)
      window_high = 9'sd63;
  end

  // NEXT TRIAL

  logic signed [8:0] below_n, above_n, sum;
  logic signed [6:0] middle, centre_code;
  logic              centre_half;

  // Each flip lies half a code above its found code, so the midpoint, in half codes, is the sum of
  // the flips plus one.
  always_comb begin
    below_n = below;
    above_n = above;
    if (dcc_dec)
      above_n = 9'(dtrim);
    else
      below_n = 9'(dtrim);
    middle      = 7'((below_n + above_n) >>> 1);
    sum         = 9'(flip_chop0) + below_n + 9'sd1;
    centre_code = (sum >>> 1 < -9'sd64) ? -7'sd64 : 7'(sum >>> 1);
  end

  assign centre_half = sum[0] && (sum >>> 1 >= -9'sd64);

  // SEARCH

  // dcc_dec is read without a synchroniser because the comparator and its latch change it only
  // just after a rising ref edge, so it is stable at the next one.
  always_ff @(posedge ref_clk or negedge rstb)
    if (!rstb) begin
      state      <= IDLE;
      run_prev   <= 1'b0;
      hold       <= '0;
      below      <= '0;
      above      <= '0;
      first      <= '0;
      last       <= '0;
      dtrim      <= '0;
      dhalf      <= 1'b0;
      result     <= '0;
      result_half <= 1'b0;
      dchop      <= 1'b0;
      done       <= 1'b0;
      miss       <= 1'b0;
      flip_chop0 <= '0;
      flip_chop1 <= '0;
    end else begin
      run_prev <= run;
      case (state)
        IDLE:
          if (run && !run_prev) begin
            first <= window_low;
            last  <= window_high;
            below <= window_low - 9'sd1;
            above <= window_high + 9'sd1;
            dtrim <= 7'((window_low + window_high) >>> 1);
            dhalf <= 1'b0;
            hold  <= '0;
            dchop <= 1'b0;
            done  <= 1'b0;
            miss  <= 1'b0;
            state <= TRIAL;
          end

        TRIAL:
          if (!run) begin
            dtrim <= result;
            dhalf <= result_half;
            dchop <= 1'b0;
            state <= IDLE;
          end else if (hold != HOLD_W'(HOLD)) begin
            hold <= hold + 1'b1;
          end else begin
            hold <= '0;
            if (above_n - below_n > 9'sd1) begin
              below <= below_n;
              above <= above_n;
              dtrim <= middle;
            end else begin
              if (below_n < first || below_n >= last)
                miss <= 1'b1;
              if (!dchop) begin
                flip_chop0 <= 8'(below_n);
                dchop      <= 1'b1;
                below      <= first - 9'sd1;
                above      <= last + 9'sd1;
                dtrim      <= 7'((first + last) >>> 1);
              end else begin
                flip_chop1 <= 8'(below_n);
                result     <= centre_code;
                result_half <= centre_half;
                dtrim      <= centre_code;
                dhalf      <= centre_half;
                dchop      <= 1'b0;
                done       <= 1'b1;
                state      <= IDLE;
              end
            end
          end

        default:
          state <= IDLE;
      endcase
    end

endmodule
