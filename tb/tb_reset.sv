// Reset test: every pll_ctrl output must be known after an asynchronous reset.
`timescale 1ps/1ps
module tb_reset;

  logic ref_clk = 1'b0, q4 = 1'b0, ck_mon = 1'b0, rstb = 1'bx, early = 1'bx, dcc_dec = 1'bx;
  logic sclk = 1'b0, sdi = 1'b0, csb = 1'b0;
  wire  [15:0] band;
  wire  [62:0] fine;
  wire  [63:0] ffine;
  wire  [2:0]  p;
  wire  [1:0]  s;
  wire  [6:0]  dtrim;
  wire         dco_en, cal, restart, lock, cal_fail, dhalf, dchop, sdo;

  pll_ctrl dut (
    .ref_clk, .q4, .rstb, .early, .dcc_dec, .ck_mon, .sclk, .sdi, .csb, .sdo,
    .band, .fine, .ffine, .dco_en, .p, .s, .cal, .restart, .lock, .cal_fail, .dtrim, .dhalf, .dchop
  );

  wire [169:0] outputs = {band, fine, ffine, dco_en, p, s, cal, restart, lock, cal_fail, dtrim, dhalf, dchop, sdo};

  int unknowns = 0, samples = 0, code_errors = 0, serial_errors = 0;

  task automatic sample(input string when);
    int bad;
    bad = 0;
    foreach (outputs[i])
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        bad++;
    if (bad != 0)
      $display("  %0d unknown output bits %s", bad, when);
    unknowns += bad;
    samples++;
  endtask

  // SERIAL FRAMES
  task automatic frame(input logic write, input logic [6:0] address, input logic [7:0] data,
                       output logic [7:0] read);
    logic [15:0] bits;
    bits = {write, address, data};
    read = '0;
    csb = 1'b0;
    #50000;
    for (int i = 15; i >= 0; i--) begin
      sdi = bits[i];
      #50000 sclk = 1'b1;
      if (i < 8)
        read[i] = sdo;
      #50000 sclk = 1'b0;
    end
    #50000 csb = 1'b1;
    #100000;
  endtask

  task automatic run_clocks(input int ref_edges);
    fork
      repeat (ref_edges) #20000 ref_clk = ~ref_clk;
      repeat (ref_edges * 5) #3800 q4 = ~q4;
      repeat (ref_edges * 20) #950 ck_mon = ~ck_mon;
      repeat (ref_edges / 2) #40000 early = ~early;
    join
  endtask

  // Register map at reset, address 0x00 to 0x14
  logic [7:0] reset_map [21] = '{8'd21, 8'h00, 8'd8, 8'd32, 8'd32, 8'd0, 8'd17, 8'h11, 8'h14, 8'h24,
                                 8'd4, 8'h16, 8'd30, 8'd2, 8'd48, 8'd1, 8'd0, 8'd64, 8'd16, 8'd48,
                                 8'd11};

  initial begin
    logic [7:0] read;

    // reset with no clock edge at all, and csb rising once as it leaves its power-up level
    #500 csb = 1'b1;
    #500 rstb = 1'b0;
    #1000 sample("in reset before any clock");

    // clocks run in reset, early and dcc_dec still unknown
    fork
      repeat (8) #20000 ref_clk = ~ref_clk;
      repeat (40) #3800 q4 = ~q4;
      repeat (160) #950 ck_mon = ~ck_mon;
    join
    sample("in reset with clocks");
    if (band !== 16'h0100 || $countones(fine) != 32 || $countones(ffine) != 32 || dco_en !== 1'b0 ||
        cal !== 1'b1 || lock !== 1'b0 || dtrim !== 7'd0) begin
      code_errors++;
      $display("  reset codes differ: band %h fine %0d ffine %0d dco_en %b cal %b lock %b dtrim %0d",
               band, $countones(fine), $countones(ffine), dco_en, cal, lock, dtrim);
    end

    // release into the searches
    early = 1'b0;
    dcc_dec = 1'b0;
    rstb = 1'b1;
    run_clocks(200);
    sample("in the searches");

    // serial port: every field register at its reset value, then fields packed in one register
    foreach (reset_map[a]) begin
      frame(1'b0, 7'(a), 8'h00, read);
      if (read !== reset_map[a]) begin
        serial_errors++;
        $display("  register %h reads %h at reset, not %h", a, read, reset_map[a]);
      end
    end
    // Writes must be three ref cycles apart, so the clocks run between them.
    frame(1'b1, 7'h07, 8'h2b, read);
    run_clocks(4);
    frame(1'b1, 7'h09, 8'h1a, read);
    run_clocks(4);
    frame(1'b1, 7'h10, 8'h78, read);
    run_clocks(4);
    frame(1'b1, 7'h06, 8'd43, read);
    run_clocks(8);
    if (dut.kp !== 3'd3 || dut.m_len !== 3'd5 || dut.m_acq !== 3'd2 || dut.ki_acq !== 3'd3 || dut.trim_centre !== 7'h78 ||
        dut.r_carry !== 6'd43) begin
      serial_errors++;
      $display("  fields after the writes: kp %0d m_len %0d m_acq %0d ki_acq %0d trim_centre %h r_carry %0d",
               dut.kp, dut.m_len, dut.m_acq, dut.ki_acq, dut.trim_centre, dut.r_carry);
    end

    // then start again under override by writing N
    frame(1'b1, 7'h01, 8'h01, read);
    run_clocks(4);
    frame(1'b1, 7'h00, 8'd18, read);
    frame(1'b0, 7'h00, 8'h00, read);
    if (read !== 8'd18) begin
      serial_errors++;
      $display("  N read back as %0d after the write", read);
    end
    run_clocks(160);
    sample("in the override sequence");
    if (p !== 3'd4 || s !== 2'd2 || cal !== 1'b0 || dut.state_code == 4'd10) begin
      serial_errors++;
      $display("  the write of N did not restart under override: p %0d s %0d cal %b state %0d", p, s, cal, dut.state_code);
    end
    frame(1'b0, 7'h20, 8'h00, read);
    if (^read === 1'bx)
      serial_errors++;

    $display("reset_samples = %0d", samples);
    $display("reset_code_errors = %0d", code_errors);
    $display("reset_serial_errors = %0d", serial_errors);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
