// duty_trim alone with the port widths and output delay that the ngspice d_cosim link needs.
`timescale 1ps/1ps
module trim_cosim #(
  parameter int OUT_DELAY = 50            // ps, plus the 100 ps of the d_cosim instance
) (
  input  logic        ref_clk,
  input  logic        rstb,
  input  logic        run,
  input  logic        dcc_dec,
  input  logic [6:0]  centre,
  input  logic [6:0]  half_width,

  output logic [6:0]  dtrim,
  output logic        dhalf,
  output logic        dchop,
  output logic        done,
  output logic        miss,
  output logic [7:0]  flip_chop0,
  output logic [7:0]  flip_chop1
);

  wire [6:0] dtrim_w;
  wire [7:0] flip_chop0_w, flip_chop1_w;
  wire       dhalf_w, dchop_w, done_w, miss_w;

  duty_trim trim (
    .ref_clk, .rstb, .run, .dcc_dec, .centre, .half_width,
    .dtrim(dtrim_w), .dhalf(dhalf_w), .dchop(dchop_w), .done(done_w), .miss(miss_w),
    .flip_chop0(flip_chop0_w), .flip_chop1(flip_chop1_w)
  );

  // OUTPUT DELAY
  assign #(OUT_DELAY) dtrim      = dtrim_w;
  assign #(OUT_DELAY) dhalf      = dhalf_w;
  assign #(OUT_DELAY) dchop      = dchop_w;
  assign #(OUT_DELAY) done       = done_w;
  assign #(OUT_DELAY) miss       = miss_w;
  assign #(OUT_DELAY) flip_chop0 = flip_chop0_w;
  assign #(OUT_DELAY) flip_chop1 = flip_chop1_w;

endmodule
