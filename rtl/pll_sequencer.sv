// Start-up sequencer: searches, band retry, hand-over with restart, and the override start.
`timescale 1ns/1ps
module pll_sequencer (
  input  logic       ref_clk,
  input  logic       rstb,
  input  logic       rerun,              // N was written

  input  logic       ovr_en,
  input  logic       ovr_track,
  input  logic [2:0] ovr_stage,
  input  logic [3:0] ovr_band,
  input  logic [5:0] ovr_fine,
  input  logic [6:0] ovr_ffine,
  input  logic [5:0] ovr_frac,
  input  logic [3:0] open_cycles,

  input  logic [3:0] band,
  input  logic [5:0] fine_code,
  input  logic       dco_en,
  input  logic       band_done,
  input  logic       fll_done,
  input  logic       fine_end,           // the filter found fine at an end before tracking
  input  logic       lock,
  input  logic       lose,

  output logic [3:0] state_code,
  output logic       cal,
  output logic       restart,
  output logic       cal_fail,
  output logic       search,             // band_search commands
  output logic       move,
  output logic [3:0] move_band,
  output logic       fll_start,
  output logic       fine_load,          // filter code loads
  output logic [5:0] fine_value,
  output logic       start,
  output logic       start_keep,         // start from the integral in use
  output logic [6:0] start_base,
  output logic [5:0] start_frac,
  output logic [2:0] start_stage,
  output logic       r_clear,
  output logic       active,             // decisions are taken
  output logic       lock_clear
);

  // The codes of the override states are those of the first logic, which the benches read.
  typedef enum logic [3:0] {
    IDLE, OVR_LOAD, OPEN, RESTART, BLANK, RUN, SEARCH, FLL_START, FLL, MOVE, FAIL
  } state_t;

  state_t     state;
  logic [3:0] count;
  logic       retried;
  logic [2:0] run_stage;                 // stage the next RUN starts in

  // Within 3 codes of an end the target lies beyond the band, at most 0.15 coarse step
  // from either end when the search kept the nearer band.
  wire pinned_fast = fine_code <= 6'd3;  // even the fastest codes are too slow
  wire pinned_slow = fine_code >= 6'd60;
  wire outermost   = (fine_code < 6'd32) ? band == 4'd15 : band == 4'd0;
  wire [3:0] next_band = (fine_code < 6'd32) ? band + 4'd1 : band - 4'd1;

  // COMMANDS
  always_comb begin
    search      = 1'b0;
    move        = 1'b0;
    move_band   = next_band;
    fll_start   = 1'b0;
    fine_load   = 1'b0;
    fine_value  = 6'd32;
    start       = 1'b0;
    start_keep  = 1'b0;
    start_base  = 7'd32;
    start_frac  = '0;
    start_stage = '0;
    r_clear     = 1'b0;
    active      = state == RUN;
    lock_clear  = state != RUN;

    case (state)
      IDLE:
        if (ovr_en) begin
          move        = 1'b1;
          move_band   = ovr_band;
          fine_load   = 1'b1;
          fine_value  = ovr_fine;
          start       = 1'b1;
          start_base  = ovr_ffine;
          start_frac  = (ovr_track || ovr_stage != 3'd0) ? ovr_frac : 6'd0;
          start_stage = ovr_track ? 3'd4 : ovr_stage;
          r_clear     = 1'b1;
        end else begin
          search    = 1'b1;
          fine_load = 1'b1;
          start     = 1'b1;
          r_clear   = 1'b1;
        end

      FLL_START:
        fll_start = 1'b1;

      // A retry starts the new band from the mid codes, and the R values belong to the old band.
      FLL:
        if (fll_done && (pinned_fast || pinned_slow) && !retried && !outermost) begin
          move      = 1'b1;
          fine_load = 1'b1;
          start     = 1'b1;
          r_clear   = 1'b1;
        end

      RUN:
        if (fine_end && !lock && !retried && !outermost) begin
          move      = 1'b1;
          fine_load = 1'b1;
          start     = 1'b1;
          r_clear   = 1'b1;
        end

      // The decisions read in blanking compare ref with a held prescaler.
      BLANK:
        if (count == 4'd1) begin
          start       = 1'b1;
          start_keep  = 1'b1;
          start_stage = run_stage;
        end

      default: ;
    endcase
  end

  // STATES
  always_ff @(posedge ref_clk or negedge rstb)
    if (!rstb) begin
      state     <= IDLE;
      count     <= '0;
      retried   <= 1'b0;
      run_stage <= '0;
      cal       <= 1'b1;
      restart   <= 1'b0;
      cal_fail  <= 1'b0;
    end else if (rerun) begin
      state    <= IDLE;
      cal      <= 1'b1;
      restart  <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      restart <= 1'b0;
      case (state)
        IDLE: begin
          retried <= 1'b0;
          if (ovr_en) begin
            run_stage <= ovr_track ? 3'd4 : (ovr_stage > 3'd4) ? 3'd4 : ovr_stage;
            cal       <= 1'b0;
            state     <= OVR_LOAD;
          end else begin
            run_stage <= '0;
            cal       <= 1'b1;
            state     <= SEARCH;
          end
        end

        SEARCH, MOVE:
          if (band_done)
            state <= FLL_START;

        FLL_START:
          state <= FLL;

        FLL:
          if (fll_done) begin
            if (!pinned_fast && !pinned_slow) begin
              cal     <= 1'b0;
              restart <= 1'b1;
              state   <= RESTART;
            end else if (retried || outermost) begin
              state <= FAIL;
            end else begin
              retried <= 1'b1;
              state   <= MOVE;
            end
          end

        OVR_LOAD: begin
          count <= '0;
          state <= OPEN;
        end

        // The open cycles are counted once the ring runs, which is at once after reset and
        // three cycles later when the ring was running and had to stop for the band change.
        OPEN:
          if (dco_en) begin
            count <= count + 4'd1;
            if (count + 4'd1 >= open_cycles) begin
              restart <= 1'b1;
              state   <= RESTART;
            end
          end

        RESTART: begin
          count <= '0;
          state <= BLANK;
        end

        BLANK: begin
          count <= count + 4'd1;
          if (count == 4'd1)
            state <= RUN;
        end

        RUN:
          if (lose) begin
            run_stage <= '0;
            restart   <= 1'b1;
            state     <= RESTART;
          end else if (fine_end && !lock) begin
            if (retried || outermost) begin
              state <= FAIL;
            end else begin
              retried   <= 1'b1;
              run_stage <= '0;
              cal       <= 1'b1;
              state     <= MOVE;
            end
          end

        FAIL:
          cal_fail <= 1'b1;

        default:
          state <= IDLE;
      endcase
    end

  assign state_code = state;

endmodule
