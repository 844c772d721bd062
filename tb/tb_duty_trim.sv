// Self-checking bench of the duty trim search around a behavioural detector with comparator offset.
`timescale 1ps/1ps
module tb_duty_trim;

  localparam real REF_PERIOD = 40000.0;
  localparam real STEP_PCT = 0.14;             // duty a trim code at 525 MHz
  localparam real SETTLE = 0.87;               // share of a step the detector takes in one ref cycle

  logic              ref_clk = 1'b0, rstb = 1'b0, run = 1'b0, dcc_dec = 1'b0;
  logic signed [6:0] centre = '0;
  logic [6:0]        half_width = 7'd64;
  wire signed [6:0]  dtrim;
  wire               dhalf;
  wire signed [7:0]  flip_chop0, flip_chop1;
  wire               dchop, done, miss;

  duty_trim dut (.*);

  always #(REF_PERIOD / 2.0) ref_clk = ~ref_clk;

  // DETECTOR AND COMPARATOR

  real input_duty = 50.0;                      // percent, at trim 0
  real offset_codes = 0.0;                     // comparator offset in trim codes, chop 0 sign
  real seen = 50.0;                            // filtered duty at the comparator

  function automatic real trim_value();
    return $itor(dtrim) + 0.5 * dhalf;
  endfunction

  // The offset acts before the chop undo, so it changes sign with dchop.
  always @(posedge ref_clk) begin
    real offset;
    seen = seen + SETTLE * (input_duty + STEP_PCT * trim_value() - seen);
    offset = (dchop ? -offset_codes : offset_codes) * STEP_PCT;
    dcc_dec <= #500 (seen + offset > 50.0);
  end

  // HOLD CHECK

  int cycles_held = 0, short_holds = 0, trials = 0;
  logic signed [6:0] last_code = '0;

  always @(posedge ref_clk) begin
    #1000;
    if (dtrim != last_code) begin
      if (dut.state == 1'b1 && trials > 0 && cycles_held < 4)
        short_holds++;
      trials++;
      cycles_held = 1;
    end else begin
      cycles_held++;
    end
    last_code = dtrim;
  end

  // BOOKKEEPING

  int failures = 0, cases = 0;

  task automatic check(input logic ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  task automatic search(input string name, input real duty, input real offset, input int middle,
                        input int half, input logic expect_miss);
    real truth;
    int  start, took;
    cases++;
    input_duty = duty;
    offset_codes = offset;
    centre = 7'(middle);
    half_width = 7'(half);
    short_holds = 0;
    truth = (50.0 - duty) / STEP_PCT;
    @(posedge ref_clk);
    run <= 1'b1;
    start = $time / REF_PERIOD;
    wait (done === 1'b0);
    wait (done === 1'b1);
    took = $time / REF_PERIOD - start;
    $display("case %s: flips %0d %0d, trim %.1f against %.2f, miss %b, %0d ref cycles", name,
             flip_chop0, flip_chop1, trim_value(), truth, miss, took);
    check(miss === expect_miss, $sformatf("%s: miss flag %b", name, expect_miss));
    if (!expect_miss) begin
      check($abs(trim_value() - truth) <= 0.5, $sformatf("%s: trim within half a code of the true centre", name));
      check($abs($itor(flip_chop0) + 0.5 - (truth - offset)) <= 1.0, $sformatf("%s: chop 0 flip", name));
      check($abs($itor(flip_chop1) + 0.5 - (truth + offset)) <= 1.0, $sformatf("%s: chop 1 flip", name));
    end
    check(short_holds == 0, $sformatf("%s: every trial held %0d cycles", name, 3));
    check(dchop === 1'b0, $sformatf("%s: dchop low after the search", name));
    @(posedge ref_clk);
    run <= 1'b0;
    repeat (2) @(posedge ref_clk);
  endtask

  // CASES

  initial begin
    logic signed [6:0] held;
    logic held_half;

    #(REF_PERIOD * 2.3) rstb = 1'b1;
    repeat (2) @(posedge ref_clk);
    cases++;
    check(dtrim === 7'sd0 && dhalf === 1'b0 && done === 1'b0 && dchop === 1'b0, "reset: trim 0, done and dchop low");

    // full range, both input duties and both offset signs
    search("full_44_pos", 44.0, 5.3, 0, 64, 1'b0);
    search("full_44_neg", 44.0, -5.3, 0, 64, 1'b0);
    search("full_56_pos", 56.0, 6.7, 0, 64, 1'b0);
    search("full_56_neg", 56.0, -6.7, 0, 64, 1'b0);
    search("full_50_zero", 50.0, 0.0, 0, 64, 1'b0);

    // window around a nominal code, as the mismatch samples use
    search("window_pos", 44.3, 7.5, 41, 12, 1'b0);
    search("window_neg", 55.6, -7.5, -40, 12, 1'b0);

    // equal flips end on a half code, flips a code apart on a whole one
    search("half_code", 47.13, 0.0, 0, 64, 1'b0);
    check(dtrim === 7'sd20 && dhalf === 1'b1, "half_code: trim 20.5");
    search("whole_code", 47.2, 0.5, 0, 64, 1'b0);
    check(dtrim === 7'sd20 && dhalf === 1'b0, "whole_code: trim 20");

    // a flip outside the window and one beyond the trim range
    search("window_miss", 44.0, 0.0, 0, 8, 1'b1);
    search("range_miss", 40.0, 0.0, 0, 64, 1'b1);

    // an aborted search returns to the last result
    cases++;
    search("before_abort", 47.0, 2.0, 0, 64, 1'b0);
    held = dtrim;
    held_half = dhalf;
    input_duty = 53.0;
    @(posedge ref_clk);
    run <= 1'b1;
    repeat (20) @(posedge ref_clk);
    run <= 1'b0;
    repeat (2) @(posedge ref_clk);
    #1000;
    check(dtrim === held && dhalf === held_half && dchop === 1'b0, "abort: trim back to the last result, dchop low");

    $display("trim_failures = %0d", failures);
    $display("trim_cases = %0d", cases);
    $finish;
  end

endmodule
