// Coarse band search on q4 counts with cal high, and every band change with the ring stopped.
`timescale 1ns/1ps
module band_search (
  input  logic        ref_clk,
  input  logic        rstb,
  input  logic        abort,              // N was written: drop the search at once
  input  logic        search,             // pulse: binary search, then the nearer of two bands
  input  logic        move,               // pulse: go to move_band
  input  logic [3:0]  move_band,
  input  logic [4:0]  n,
  input  logic [11:0] total,
  output logic [3:0]  band,
  output logic        dco_en,
  output logic        done                // pulse when the ring runs at the new band
);

  typedef enum logic [2:0] {IDLE, STOP, SWITCH, WAKE, COUNT} phase_t;

  phase_t      phase;
  logic        searching;
  logic [2:0]  step;                      // 0 to 3 binary steps, 4 the second band
  logic [3:0]  found, trial, target;
  logic [5:0]  tick;
  logic [11:0] mark;
  logic        trial_slow;
  logic [10:0] trial_error;

  // WINDOW OF EACH STEP
  logic [5:0]  window;
  logic [2:0]  window_log;

  always_comb begin
    case (step)
      3'd0, 3'd1: window_log = 3'd3;
      3'd2:       window_log = 3'd4;
      default:    window_log = 3'd5;
    endcase
    window = 6'd1 << window_log;
  end

  // COUNT AGAINST N
  // 4 q4 cycles are one oscillator cycle, so the count is compared as 4 count with N W.
  logic [11:0] count;
  logic [13:0] cycles, expected;
  logic        slow;
  logic [10:0] error;

  always_comb begin
    count    = total - mark;
    cycles   = {count, 2'b00};
    expected = 14'(n) << window_log;
    slow     = cycles < expected;
    error    = slow ? 11'(expected - cycles) : 11'(cycles - expected);
  end

  // SEQUENCE
  always_ff @(posedge ref_clk or negedge rstb)
    if (!rstb) begin
      phase       <= IDLE;
      searching   <= 1'b0;
      step        <= '0;
      found       <= '0;
      trial       <= 4'd8;
      target      <= 4'd8;
      tick        <= '0;
      mark        <= '0;
      trial_slow  <= 1'b0;
      trial_error <= '0;
      band        <= 4'd8;
      dco_en      <= 1'b0;
      done        <= 1'b0;
    end else if (abort) begin
      phase     <= IDLE;
      searching <= 1'b0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;
      case (phase)
        IDLE:
          if (search || move) begin
            searching <= search;
            step      <= '0;
            found     <= '0;
            target    <= search ? 4'd8 : move_band;
            trial     <= 4'd8;
            // With the ring already stopped a move sets the band at once, which keeps the
            // override start on the timing of the first logic.
            if (dco_en) begin
              phase <= STOP;
            end else if (move) begin
              band  <= move_band;
              phase <= WAKE;
            end else begin
              phase <= SWITCH;
            end
          end

        STOP: begin
          dco_en <= 1'b0;
          phase  <= SWITCH;
        end

        SWITCH: begin
          band  <= target;
          phase <= WAKE;
        end

        WAKE: begin
          dco_en <= 1'b1;
          tick   <= '0;
          if (searching && step != 3'd5) begin
            phase <= COUNT;
          end else begin
            done  <= 1'b1;
            phase <= IDLE;
          end
        end

        // The count read at tick 2 and at tick W + 2 covers W cycles from one edge after the
        // wake, and the ring is stopped at tick W, after the last counted edge.
        COUNT: begin
          tick <= tick + 6'd1;
          if (tick == 6'd2)
            mark <= total;
          if (tick == window)
            dco_en <= 1'b0;
          if (tick == window + 6'd2) begin
            if (step < 3'd3) begin
              found  <= slow ? trial : found;
              trial  <= (slow ? trial : found) | (4'd8 >> (step + 3'd1));
              target <= (slow ? trial : found) | (4'd8 >> (step + 3'd1));
              step   <= step + 3'd1;
              phase  <= SWITCH;
            end else if (step == 3'd3) begin
              // the other band of the pair is counted over the same window
              trial_slow  <= slow;
              trial_error <= error;
              found       <= slow ? trial : found;
              if (slow && trial == 4'd15) begin
                target <= trial;
                step   <= 3'd5;
              end else begin
                target <= slow ? trial + 4'd1 : found;
                step   <= 3'd4;
              end
              phase <= SWITCH;
            end else begin
              // keep the nearer band
              if (error < trial_error)
                target <= band;
              else
                target <= trial_slow ? found : found + 4'd1;
              step  <= 3'd5;
              phase <= SWITCH;
            end
          end
        end

        default:
          phase <= IDLE;
      endcase
    end

endmodule
