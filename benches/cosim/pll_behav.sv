// Behavioural oscillator, prescaler and phase detector that close the loop around pll_ctrl.
`timescale 1ps/1fs
module pll_behav (
  input  logic        ref_clk,
  input  logic        dco_en,
  input  logic [15:0] band,
  input  logic [62:0] fine,
  input  logic [63:0] ffine,
  input  logic [2:0]  p,
  input  logic [1:0]  s,
  input  logic        cal,
  input  logic        restart,
  output logic        q4,
  output logic        fb,
  output logic        early,
  output logic        ck_mon
);

  real grid [16][64];           // period against band and fine count at ffine_base, ps
  real ffine_shift [65];        // period change against ffine_base, ps
  real drift_ps = 0.0;          // added to the period
  real scale = 1.0;             // applied to the table period
  real out_delay_ps = 60.0;     // clk to q4 and fb
  real pd_delay_ps = 80.0;      // ref to early
  int  restart_latency = 0;     // clk cycles from restart falling to the first fb edge, 0 for N
  int  force_n = 0;             // divide by this instead of 4p + s when nonzero
  int  code_errors = 0;         // band code that is not one-hot
  int  table_loaded = 0;

  logic clk = 1'b0;
  int   position = 0;           // clk cycles since the last fb edge
  logic fresh = 1'b0;           // fb held low until the first edge after restart
  int   held_edges = 0;         // clk edges after restart that the count waits, for a latency above N
  logic sample = 1'b0;

  initial begin
    q4 = 1'b0;
    fb = 1'b0;
    early = 1'b0;
    ck_mon = 1'b0;
  end

  // LINEAR TABLE

  // Period falls by band_step for each band and by unit for each fine-fine enable, and rises by fine_step for each keeper.
  task automatic load_linear(input real center_ps, input int center_band, input real band_step_ps,
                             input real fine_step_ps, input real unit_ps);
    for (int b = 0; b < 16; b++)
      for (int f = 0; f < 64; f++)
        grid[b][f] = center_ps + (center_band - b) * band_step_ps + (f - 32) * fine_step_ps;
    for (int g = 0; g <= 64; g++)
      ffine_shift[g] = -(g - 32) * unit_ps;
    table_loaded = 1;
  endtask

  // GRID FILE

  // One number a line: 16 x 64 periods, band major, then 65 fine-fine shifts.
  task automatic load_grid(input string path);
    int fd, got;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("pll_behav: cannot open %s", path);
      $fatal(1);
    end
    for (int i = 0; i < 16 * 64 + 65; i++) begin
      got = $fscanf(fd, "%f", value);
      if (got != 1) begin
        $display("pll_behav: %s ends at value %0d", path, i);
        $fatal(1);
      end
      if (i < 16 * 64)
        grid[i / 64][i % 64] = value;
      else
        ffine_shift[i - 16 * 64] = value;
    end
    $fclose(fd);
    table_loaded = 1;
  endtask

  // PERIOD

  function automatic real period_ps();
    int b, f, g;
    b = -1;
    for (int i = 0; i < 16; i++)
      if (band[i])
        b = (b < 0) ? i : b;
    if ($countones(band) != 1) begin
      code_errors++;
      if (b < 0)
        b = 0;
    end
    f = $countones(fine);
    g = $countones(ffine);
    return scale * (grid[b][f] + ffine_shift[g]) + drift_ps;
  endfunction

  initial forever begin
    wait (dco_en === 1'b1);
    while (dco_en === 1'b1)
      #(period_ps() / 2.0) clk = ~clk;
    clk = 1'b0;
  end

  // PRESCALER

  function automatic int modulus();
    return (force_n != 0) ? force_n : cal ? 4 * int'(p) : 4 * int'(p) + int'(s);
  endfunction

  // q4 is high for the first two cycles of each 4/5 sub-cycle, the S long ones first.
  function automatic logic q4_level(input int pos);
    int swallow;
    swallow = (force_n != 0) ? force_n % 4 : cal ? 0 : int'(s);
    if (pos < 5 * swallow)
      return (pos % 5) < 2;
    return ((pos - 5 * swallow) % 4) < 2;
  endfunction

  // A latency above N is taken as N with the count held for the extra edges. A position below zero
  // would reach 0 at once and raise fb at the first edge.
  always @(posedge restart) begin
    int latency;
    latency = (restart_latency != 0) ? restart_latency : modulus();
    held_edges = (latency > modulus()) ? latency - modulus() : 0;
    position = modulus() - latency + held_edges;
    fresh = 1'b1;
    q4 <= #(out_delay_ps) 1'b0;
    fb <= #(out_delay_ps) 1'b0;
  end

  always @(posedge clk) begin
    if (!restart && held_edges > 0) begin
      held_edges--;
    end else if (!restart) begin
      position = (position + 1 >= modulus()) ? 0 : position + 1;
      if (position == 0)
        fresh = 1'b0;
      q4 <= #(out_delay_ps) q4_level(position);
      fb <= #(out_delay_ps) !fresh && position < modulus() / 2;
    end
  end

  // DIVIDE BY 2

  always @(posedge clk)
    ck_mon <= #(out_delay_ps) ~ck_mon;

  // PHASE DETECTOR

  always @(posedge ref_clk)
    sample = fb;

  always @(negedge ref_clk)
    early <= #(pd_delay_ps) sample;

endmodule
