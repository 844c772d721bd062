// Serial register block: 16-bit frames on sclk, fields handed to the reference domain by a synchronised write strobe.
`timescale 1ns/1ps
module pll_regs (
  input  logic        sclk,
  input  logic        sdi,
  input  logic        csb,
  output logic        sdo,
  input  logic        rstb,
  input  logic        ref_clk,
  input  logic        rstb_ref,

  // status, from the reference domain
  input  logic [7:0]  status_flags,
  input  logic [6:0]  status_state,       // stage, state
  input  logic [3:0]  status_band,
  input  logic [5:0]  status_fine,
  input  logic [6:0]  status_base,
  input  logic [6:0]  status_dtrim,
  input  logic        status_dhalf,
  input  logic [7:0]  status_flip0,
  input  logic [7:0]  status_flip1,

  // fields, in the reference domain
  output logic        rerun,              // one ref cycle after a write of N
  output logic [4:0]  n,
  output logic        ovr_en,
  output logic        ovr_track,
  output logic [2:0]  ovr_stage,
  output logic [3:0]  ovr_band,
  output logic [5:0]  ovr_fine,
  output logic [6:0]  ovr_ffine,
  output logic [5:0]  ovr_frac,
  output logic [5:0]  r_carry,
  output logic [2:0]  kp,
  output logic [2:0]  m_len,
  output logic [2:0]  ki_shift,
  output logic [1:0]  kp_acq,
  output logic [2:0]  m_acq,
  output logic [2:0]  ki_acq,
  output logic [3:0]  open_cycles,
  output logic [2:0]  settle_run,
  output logic [2:0]  freq_tol,
  output logic [5:0]  lock_window,
  output logic [5:0]  lock_toggles,
  output logic [5:0]  lol_run,
  output logic        trim_en,
  output logic [6:0]  trim_centre,
  output logic [6:0]  trim_half,
  output logic [5:0]  track_low,
  output logic [6:0]  track_high,
  output logic [5:0]  kick_target
);

  localparam int FIELD_BITS = 118;

  // Field vector, low address first. The reset values are the ones in the register map.
  localparam logic [FIELD_BITS-1:0] RESET = {
    6'd11, 7'd48, 6'd16, 7'd64, 7'd0, 1'b1, 6'd48, 6'd2, 6'd30, 3'd2, 3'd6, 4'd4, 3'd4, 3'd4, 2'd2, 3'd4,
    3'd2, 3'd1, 6'd17, 6'd0, 7'd32, 6'd32, 4'd8, 3'd0, 1'b0, 1'b0, 5'd21
  };

  // SCLK DOMAIN
  logic [FIELD_BITS-1:0] fields;
  logic [3:0]            bit_count;
  logic [14:0]           shift;
  logic [7:0]            read_data;
  logic                  write_toggle, wrote_n, reading;
  logic [55:0]           status_meta, status_s;

  wire [6:0] address    = {shift[5:0], sdi};
  wire [6:0] write_data = {shift[5:0], sdi};
  wire [6:0] write_addr = shift[13:7];
  wire       write      = shift[14];

  // Reading a field register returns its value. Status bits pass a two-flop synchroniser on
  // sclk, which runs seven edges before the data is taken. A multi-bit status value can
  // still change during a read, so it is read until two reads agree.
  function automatic logic [7:0] read_register(input logic [6:0] addr);
    case (addr)
      7'h00: read_register = {3'd0, fields[4:0]};
      7'h01: read_register = {3'd0, fields[9:7], fields[6], fields[5]};
      7'h02: read_register = {4'd0, fields[13:10]};
      7'h03: read_register = {2'd0, fields[19:14]};
      7'h04: read_register = {1'b0, fields[26:20]};
      7'h05: read_register = {2'd0, fields[32:27]};
      7'h06: read_register = {2'd0, fields[38:33]};
      7'h07: read_register = {2'd0, fields[44:42], fields[41:39]};
      7'h08: read_register = {3'd0, fields[49:48], fields[47:45]};
      7'h09: read_register = {2'd0, fields[55:53], fields[52:50]};
      7'h0a: read_register = {4'd0, fields[59:56]};
      7'h0b: read_register = {2'd0, fields[65:63], fields[62:60]};
      7'h0c: read_register = {2'd0, fields[71:66]};
      7'h0d: read_register = {2'd0, fields[77:72]};
      7'h0e: read_register = {2'd0, fields[83:78]};
      7'h0f: read_register = {7'd0, fields[84]};
      7'h10: read_register = {1'b0, fields[91:85]};
      7'h11: read_register = {1'b0, fields[98:92]};
      7'h12: read_register = {2'd0, fields[104:99]};
      7'h13: read_register = {1'b0, fields[111:105]};
      7'h14: read_register = {2'd0, fields[117:112]};
      7'h20: read_register = status_s[7:0];
      7'h21: read_register = {1'b0, status_s[14:8]};
      7'h22: read_register = {4'd0, status_s[18:15]};
      7'h23: read_register = {2'd0, status_s[24:19]};
      7'h24: read_register = {1'b0, status_s[31:25]};
      7'h25: read_register = {status_s[55], status_s[38:32]};
      7'h26: read_register = status_s[46:39];
      7'h27: read_register = status_s[54:47];
      default: read_register = 8'd0;
    endcase
  endfunction

  always_ff @(posedge sclk or negedge rstb)
    if (!rstb) begin
      status_meta <= '0;
      status_s    <= '0;
    end else begin
      status_meta <= {status_dhalf, status_flip1, status_flip0, status_dtrim, status_base, status_fine,
                      status_band, status_state, status_flags};
      status_s    <= status_meta;
    end

  // csb high clears the frame. rstb clears it too, so a frame state is known before csb
  // has ever risen.
  wire frame_rstb = rstb & ~csb;

  always_ff @(posedge sclk or negedge frame_rstb)
    if (!frame_rstb) begin
      bit_count <= '0;
      shift     <= '0;
      read_data <= '0;
      reading   <= 1'b0;
    end else begin
      bit_count <= bit_count + 4'd1;
      shift     <= {shift[13:0], sdi};
      if (bit_count == 4'd7) begin
        read_data <= read_register(address);
        reading   <= !shift[6];
      end
    end

  always_ff @(negedge sclk or negedge frame_rstb)
    if (!frame_rstb)
      sdo <= 1'b0;
    else
      sdo <= (bit_count >= 4'd8 && reading) ? read_data[3'(4'd15 - bit_count)] : 1'b0;

  always_ff @(posedge sclk or negedge rstb)
    if (!rstb) begin
      fields       <= RESET;
      write_toggle <= 1'b0;
      wrote_n      <= 1'b0;
    end else if (bit_count == 4'd15 && write) begin
      write_toggle <= ~write_toggle;
      wrote_n      <= write_addr == 7'h00;
      case (write_addr)
        7'h00: fields[4:0]     <= write_data[4:0];
        7'h01: fields[9:5]     <= {write_data[4:2], write_data[1], write_data[0]};
        7'h02: fields[13:10]   <= write_data[3:0];
        7'h03: fields[19:14]   <= write_data[5:0];
        7'h04: fields[26:20]   <= write_data[6:0];
        7'h05: fields[32:27]   <= write_data[5:0];
        7'h06: fields[38:33]   <= write_data[5:0];
        7'h07: fields[44:39]   <= write_data[5:0];
        7'h08: fields[49:45]   <= write_data[4:0];
        7'h09: fields[55:50]   <= write_data[5:0];
        7'h0a: fields[59:56]   <= write_data[3:0];
        7'h0b: fields[65:60]   <= write_data[5:0];
        7'h0c: fields[71:66]   <= write_data[5:0];
        7'h0d: fields[77:72]   <= write_data[5:0];
        7'h0e: fields[83:78]   <= write_data[5:0];
        7'h0f: fields[84]      <= write_data[0];
        7'h10: fields[91:85]   <= write_data[6:0];
        7'h11: fields[98:92]   <= write_data[6:0];
        7'h12: fields[104:99]  <= write_data[5:0];
        7'h13: fields[111:105] <= write_data[6:0];
        7'h14: fields[117:112] <= write_data[5:0];
        default: ;
      endcase
    end

  // REFERENCE DOMAIN
  // The field vector is stable for the two ref cycles that the strobe takes, because the
  // next frame needs 16 sclk cycles before it can write.
  logic                  toggle_s, toggle_seen;
  logic [FIELD_BITS-1:0] held;

  pll_sync sync_write (.clk(ref_clk), .rstb(rstb_ref), .d(write_toggle), .q(toggle_s));

  always_ff @(posedge ref_clk or negedge rstb_ref)
    if (!rstb_ref) begin
      toggle_seen <= 1'b0;
      held        <= RESET;
      rerun       <= 1'b0;
    end else begin
      toggle_seen <= toggle_s;
      rerun       <= 1'b0;
      if (toggle_s != toggle_seen) begin
        held  <= fields;
        rerun <= wrote_n;
      end
    end

  assign {kick_target, track_high, track_low, trim_half, trim_centre, trim_en, lol_run, lock_toggles, lock_window,
          freq_tol, settle_run, open_cycles, ki_acq, m_acq, kp_acq, ki_shift, m_len, kp, r_carry,
          ovr_frac, ovr_ffine, ovr_fine, ovr_band, ovr_stage, ovr_track, ovr_en, n} = held;

endmodule
