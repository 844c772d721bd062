// pll_ctrl and the behavioural loop in one Icarus image, for the settling run.
`timescale 1ps/1ps
module settle_cosim (
  input  logic        ref_clk,
  input  logic        dcc_dec,
  input  logic        rstb,

  output logic [15:0] band,
  output logic [14:0] fine_3,
  output logic [15:0] fine_2,
  output logic [15:0] fine_1,
  output logic [15:0] fine_0,
  output logic [15:0] ffine_3,
  output logic [15:0] ffine_2,
  output logic [15:0] ffine_1,
  output logic [15:0] ffine_0,
  output logic        dco_en,
  output logic [2:0]  p,
  output logic [1:0]  s,
  output logic        cal,
  output logic        restart,
  output logic        lock,
  output logic        cal_fail,
  output logic [6:0]  dtrim,
  output logic        dhalf,
  output logic        dchop,

  output logic        q4,
  output logic        fb,
  output logic        early
);

  // The model reads the logic's delayed code outputs inside the image. Read back through the deck,
  // the code lines double the nodes of the d_cosim line, and every step that ngspice rejects
  // after the image has moved on can lose an edge.

  // REGISTER FIELDS
  // Read from the run folder: with them as ports the d_cosim line passes 400 nodes, which
  // ngspice 45 fails to parse.
  logic [4:0] n;
  logic       ovr_en, ovr_track;
  logic [3:0] ovr_band;
  logic [5:0] ovr_fine, ovr_frac;
  logic [6:0] ovr_ffine;
  logic [5:0] r_carry;
  logic [2:0] kp, m_len, ki_shift, m_acq, ki_acq, settle_run, freq_tol;
  logic [1:0] kp_acq;
  logic [3:0] open_cycles;
  logic [5:0] lock_window, lock_toggles, lol_run;
  logic [2:0] ovr_stage;
  logic       trim_en;
  logic [6:0] trim_centre, trim_half, track_high;
  logic [5:0] track_low, kick_target;

  initial begin
    int fd, got;
    int value [27];
    fd = $fopen("regs.txt", "r");
    if (fd == 0)
      $fatal(1, "settle_cosim: cannot open regs.txt");
    for (int i = 0; i < 27; i++) begin
      got = $fscanf(fd, "%d", value[i]);
      if (got != 1)
        $fatal(1, "settle_cosim: regs.txt ends at field %0d", i);
    end
    $fclose(fd);
    {n, ovr_en, ovr_track, ovr_band, ovr_fine, ovr_ffine, ovr_frac, r_carry, kp, m_len, ki_shift} =
      {5'(value[0]), 1'(value[1]), 1'(value[2]), 4'(value[3]), 6'(value[4]), 7'(value[5]), 6'(value[6]),
       6'(value[7]), 3'(value[8]), 3'(value[9]), 3'(value[10])};
    {kp_acq, m_acq, ki_acq, open_cycles, settle_run, lock_window, lock_toggles, lol_run, freq_tol} =
      {2'(value[11]), 3'(value[12]), 3'(value[13]), 4'(value[14]), 3'(value[15]), 6'(value[16]),
       6'(value[17]), 6'(value[18]), 3'(value[19])};
    {ovr_stage, trim_en, trim_centre, trim_half, track_low, track_high, kick_target} =
      {3'(value[20]), 1'(value[21]), 7'(value[22]), 7'(value[23]), 6'(value[24]), 7'(value[25]), 6'(value[26])};
  end

  logic ck_mon;

  ctrl_cosim ctrl (.*);

  pll_behav model (
    .ref_clk, .dco_en, .band,
    .fine({fine_3, fine_2, fine_1, fine_0}),
    .ffine({ffine_3, ffine_2, ffine_1, ffine_0}),
    .p, .s, .cal, .restart, .q4, .fb, .early, .ck_mon
  );

  // MODEL SET-UP
  // The deck's run folder holds the period grid and the latencies.
  initial begin
    int fd, got;
    real out_delay, pd_delay;
    int latency;
    model.load_grid("dco_grid.txt");
    fd = $fopen("behav.txt", "r");
    if (fd == 0)
      $fatal(1, "settle_cosim: cannot open behav.txt");
    got = $fscanf(fd, "%d %f %f", latency, out_delay, pd_delay);
    if (got != 3)
      $fatal(1, "settle_cosim: behav.txt needs latency, output delay and detector delay");
    $fclose(fd);
    model.restart_latency = latency;
    model.out_delay_ps = out_delay;
    model.pd_delay_ps = pd_delay;
  end

  // LOOP TRACE
  // One line a rising ref edge, read after the run for the settled codes and the integral.
  int trace_fd;
  int ref_cycle = 0;

  initial begin
    trace_fd = $fopen("ctrl_trace.txt", "w");
    $fdisplay(trace_fd, "cycle time_fs state stage early fine_code acc drift lock freq_ok held_count phase_fs");
  end

  // fb edge against the previous ref edge, taken at the next ref edge
  realtime ref_time = 0, fb_time = 0;

  always @(posedge fb)
    fb_time = $realtime;

  always @(posedge ref_clk) begin
    #1;
    if (rstb) begin
      ref_cycle++;
      $fdisplay(trace_fd, "%0d %0t %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", ref_cycle, $time, ctrl.ctrl.state_code,
                ctrl.ctrl.stage, early, ctrl.ctrl.fine_code, $signed(ctrl.ctrl.acc), $signed(ctrl.ctrl.filter.drift),
                ctrl.ctrl.lock, ctrl.ctrl.freq_ok, ctrl.ctrl.monitor.held_count, longint'((fb_time - ref_time) * 1000));
      $fflush(trace_fd);
    end
    ref_time = $realtime - 1;
  end

endmodule
