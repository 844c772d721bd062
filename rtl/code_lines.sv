// Code lines to the dco: registered thermometers and kick and ramp masks, gated by the q4-domain pulses.
`timescale 1ns/1ps
module code_lines (
  input  logic        ref_clk,
  input  logic        rstb,
  input  logic [3:0]  band_code,          // changes only while dco_en is low
  input  logic [5:0]  fine_code,          // next-state codes of the filter
  input  logic [6:0]  base,
  input  logic        kicks,              // masks in use, the loop runs
  input  logic [2:0]  stage,
  input  logic [7:0]  kick_size,          // fine-fine kick of the stage
  input  logic [1:0]  kp_acq,
  input  logic        ramp_on,
  input  logic        ramp_up,
  input  logic [5:0]  ramp_size,

  input  logic        kick_up,            // q4 domain
  input  logic        kick_down,
  input  logic        fraction_bit,
  input  logic        ramp_bit,

  output logic [15:0] band,
  output logic [62:0] fine,
  output logic [63:0] ffine
);

  function automatic logic [63:0] ones(input logic [7:0] count);
    for (int i = 0; i < 64; i++)
      ones[i] = i < count;
  endfunction

  // MASKS
  // Each pulse owns its own lines next to the base, so the counts add: the kick lies next to
  // the base and the ramp beyond it.
  logic [62:0] fine_th, fine_kick_add, fine_kick_remove, fine_ramp_add, fine_ramp_remove;
  logic [63:0] ffine_th, ffine_kick_add, ffine_kick_remove, ffine_ramp_add, ffine_ramp_remove;
  logic        dither_ok;

  logic [7:0]  fine8, base8, kick, acq, size, upper;
  logic [63:0] fine_ones, base_ones;
  logic [62:0] kick_add_n, kick_remove_n, ramp_add_n, ramp_remove_n;

  always_comb begin
    fine8         = {2'd0, fine_code};
    base8         = {1'b0, base};
    kick          = kicks ? kick_size : 8'd0;
    acq           = (kicks && stage == 3'd0) ? {6'd0, kp_acq} : 8'd0;
    size          = ramp_on ? {2'd0, ramp_size} : 8'd0;
    fine_ones     = ones(fine8);
    base_ones     = ones(base8);
    upper         = base8 + kick + (ramp_up ? size : 8'd0);
    kick_add_n    = 63'(ones(fine8 + acq) & ~fine_ones);
    kick_remove_n = 63'(fine_ones & ~ones((fine8 > acq) ? fine8 - acq : 8'd0));
    ramp_add_n    = (ramp_on && ramp_up) ? 63'(ones(fine8 + 8'd1) & ~fine_ones) : 63'd0;
    ramp_remove_n = (ramp_on && !ramp_up) ? 63'(fine_ones & ~ones((fine8 != 8'd0) ? fine8 - 8'd1 : 8'd0)) : 63'd0;
  end

  always_ff @(posedge ref_clk or negedge rstb)
    if (!rstb) begin
      fine_th           <= {31'd0, 32'hffffffff};
      fine_kick_add     <= '0;
      fine_kick_remove  <= '0;
      fine_ramp_add     <= '0;
      fine_ramp_remove  <= '0;
      ffine_th          <= {32'd0, 32'hffffffff};
      ffine_kick_add    <= '0;
      ffine_kick_remove <= '0;
      ffine_ramp_add    <= '0;
      ffine_ramp_remove <= '0;
      dither_ok         <= 1'b0;
    end else begin
      fine_th           <= fine_ones[62:0];
      fine_kick_add     <= kick_add_n;
      fine_kick_remove  <= kick_remove_n;
      fine_ramp_add     <= ramp_add_n;
      fine_ramp_remove  <= ramp_remove_n;
      ffine_th          <= base_ones;
      ffine_kick_add    <= ones(base8 + kick) & ~base_ones;
      ffine_kick_remove <= base_ones & ~ones((base8 > kick) ? base8 - kick : 8'd0);
      ffine_ramp_add    <= ramp_up ? ones(base8 + kick + size) & ~ones(base8 + kick) : 64'd0;
      ffine_ramp_remove <= ramp_up ? 64'd0 :
                           ones((base8 > kick) ? base8 - kick : 8'd0) &
                           ~ones((base8 > kick + size) ? base8 - kick - size : 8'd0);
      dither_ok         <= kicks && upper < 8'd63;
    end

  // OUTPUTS
  always_comb begin
    for (int i = 0; i < 16; i++)
      band[i] = band_code == 4'(i);
    fine  = (fine_th | (fine_kick_add & {63{kick_down}}) | (fine_ramp_add & {63{ramp_bit}})) &
            ~(fine_kick_remove & {63{kick_up}}) & ~(fine_ramp_remove & {63{ramp_bit}});
    ffine = (ffine_th | (ffine_kick_add & {64{kick_up}}) | (ffine_ramp_add & {64{ramp_bit}}) |
             {fraction_bit & dither_ok, 63'd0}) &
            ~(ffine_kick_remove & {64{kick_down}}) & ~(ffine_ramp_remove & {64{ramp_bit}});
  end

endmodule
