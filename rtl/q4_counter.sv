// Free-running count of q4, read in the reference domain through a Gray-coded crossing.
`timescale 1ns/1ps
module q4_counter (
  input  logic        q4,
  input  logic        rstb_q4,
  input  logic        ref_clk,
  input  logic        rstb_ref,
  output logic [11:0] total              // q4 edges up to two ref edges back
);

  logic [11:0] binary, gray, gray_meta, gray_ref;

  // Q4 DOMAIN
  always_ff @(posedge q4 or negedge rstb_q4)
    if (!rstb_q4) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary + 12'd1;
      gray   <= (binary + 12'd1) ^ ((binary + 12'd1) >> 1);
    end

  // REFERENCE DOMAIN
  always_ff @(posedge ref_clk or negedge rstb_ref)
    if (!rstb_ref) begin
      gray_meta <= '0;
      gray_ref  <= '0;
    end else begin
      gray_meta <= gray;
      gray_ref  <= gray_meta;
    end

  always_comb
    for (int i = 0; i < 12; i++)
      total[i] = ^(gray_ref >> i);

endmodule
