// Self-checking bench of the kick's mean that a stage step carries into the integral.
`timescale 1ps/1ps
module tb_stage_step;

  localparam real REF_PERIOD = 40000.0;
  localparam int  FRAC = 6;

  logic             ref_clk = 1'b0, rstb = 1'b0;
  logic             start = 1'b0, active = 1'b0, early = 1'b0;
  logic [2:0]       start_stage = '0;
  logic [7:0]       kick_units = '0;
  logic [2:0]       kick_len = '0;
  logic [2:0]       p = 3'd5;
  logic [4:0]       n = 5'd21;
  logic [5:0]       r_carry = 6'd17;

  wire [5:0]              fine_code, fine_next, run_next, ramp_size_next;
  wire [6:0]              base_next;
  wire signed [8+FRAC:0]  acc;
  wire [2:0]              stage, stage_next;
  wire                    changed, fine_end, ramp_on, ramp_next, ramp_up_next;
  wire [7:0]              ramp_level;

  bb_filter #(.FRAC(FRAC)) dut (
    .ref_clk, .rstb, .start, .start_base(7'd32), .start_frac('0), .start_stage,
    .fine_load(1'b0), .fine_value(6'd32), .r_clear(start), .active, .restage(1'b0), .step_back(1'b0),
    .early, .r_carry, .ki_shift(3'd4), .ki_acq(3'd1), .settle_run(3'd6), .kick_units,
    .kick_len, .p, .n, .track_low(6'd16), .track_high(7'd48),
    .fine_code, .fine_next, .base_next, .acc, .stage, .stage_next, .changed, .run_next, .fine_end,
    .ramp_on, .ramp_next, .ramp_up_next, .ramp_size_next, .ramp_level
  );

  always #(REF_PERIOD / 2.0) ref_clk = ~ref_clk;

  int failures = 0, cases = 0;

  task automatic check(input bit ok, input string what);
    cases++;
    if (!ok) begin
      failures++;
      $display("  MISS: %s", what);
    end
  endtask

  // Runs a limit cycle of late runs and early runs from the start stage until the stage steps,
  // and returns the integral just after the step.
  task automatic limit_cycle(input logic [2:0] first_stage, input int late_len, input int early_len,
                             output int stepped_acc, output int steps_at);
    int k;
    @(negedge ref_clk);
    start_stage = first_stage;
    start = 1'b1;
    active = 1'b0;
    @(negedge ref_clk);
    start = 1'b0;
    stepped_acc = -1;
    steps_at = -1;
    for (k = 0; k < 200 && steps_at < 0; k++) begin
      active = 1'b1;
      early = (k % (late_len + early_len)) >= late_len;
      @(posedge ref_clk);
      #1000;
      if (stage != first_stage) begin
        stepped_acc = acc;
        steps_at = k;
      end
      @(negedge ref_clk);
    end
    active = 1'b0;
  endtask

  // The same decisions with and without a kick step at the same cycle, so the difference of the
  // integrals is the kick's mean alone.
  task automatic carried(input string name, input logic [2:0] first_stage, input logic [7:0] units,
                         input logic [2:0] length, input logic [4:0] divide,
                         input int late_len, input int early_len, input int expected);
    int plain, kicked, plain_at, kicked_at;
    n = divide;
    p = divide[4:2];
    kick_units = '0;
    kick_len = '0;
    limit_cycle(first_stage, late_len, early_len, plain, plain_at);
    kick_units = units;
    kick_len = length;
    limit_cycle(first_stage, late_len, early_len, kicked, kicked_at);
    $display("case %s: stage %0d steps at decision %0d, integral %0d lsb against %0d without the kick, %0d expected",
             name, first_stage, kicked_at, kicked, plain, expected);
    check(plain_at >= 0 && kicked_at == plain_at, {name, ": the step came at the same decision"});
    check(kicked - plain == expected, {name, ": kick mean carried"});
  endtask

  initial begin
    #(REF_PERIOD * 1.3);
    rstb = 1'b1;
    repeat (3) @(posedge ref_clk);

    // Stage 2, 16 units for 2 q4 cycles at N = 21, not cut: 8 ring cycles.
    // 16 x 64 x 8 x (4 - 2) / (21 x 6) = 130.0
    carried("stage2_late_heavy", 3'd2, 8'd16, 3'd2, 5'd21, 4, 2, 130);
    carried("stage2_early_heavy", 3'd2, 8'd16, 3'd2, 5'd21, 2, 4, -130);
    carried("stage2_even", 3'd2, 8'd16, 3'd2, 5'd21, 3, 3, 0);

    // Stage 2 with 4 q4 cycles at N = 21, which reach P - 1 and are cut to 14 ring cycles.
    // 16 x 64 x 14 x (2 - 4) / (21 x 6) = -227.6, truncated toward 0
    carried("stage2_cut_early_heavy", 3'd2, 8'd16, 3'd4, 5'd21, 2, 4, -227);

    // Stage 3 at N = 14, 4 units for 2 q4 cycles, which reach P - 1 = 2: 6 ring cycles.
    // 4 x 64 x 6 x (-2) / (14 x 6) = -36.6
    carried("stage3_n14_early_heavy", 3'd3, 8'd4, 3'd2, 5'd14, 2, 4, -36);

    // The steps out of stages 0 and 1 carry nothing.
    carried("stage1_early_heavy", 3'd1, 8'd16, 3'd4, 5'd21, 2, 4, 0);
    carried("stage0_early_heavy", 3'd0, 8'd16, 3'd4, 5'd21, 2, 4, 0);

    $display("step_failures = %0d", failures);
    $display("step_cases = %0d", cases);
    $finish;
  end

endmodule
