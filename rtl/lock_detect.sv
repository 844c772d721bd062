// Lock from decision changes under tracking gains, loss of lock, and recovery before lock.
`timescale 1ns/1ps
module lock_detect (
  input  logic       ref_clk,
  input  logic       rstb,
  input  logic       clear,              // new hand-over: count and lock cleared
  input  logic       active,             // a decision arrives at this edge
  input  logic       tracking,           // stage 4 before and after this edge
  input  logic       changed,
  input  logic [5:0] run_next,
  input  logic       freq_ok,
  input  logic       ref_lost,
  input  logic       ready,              // duty trim done, or not in use

  input  logic [5:0] lock_window,
  input  logic [5:0] lock_toggles,
  input  logic [5:0] lol_run,

  output logic       lock,
  output logic       lose,               // pulse: lock fell, restart from acquisition
  output logic       recover,            // a long run before lock: back to stage 0
  output logic       step_back           // a run before lock just passed lol_run: back one stage
);

  logic [5:0] streak;                    // changes in a row, each ending a run of at most lock_window
  logic [5:0] run_last;                  // run_next at the previous decision
  logic [6:0] run_whole, run_whole_next; // the run past the filter's count, which stops at 63
  logic       long_last;                 // the run before this one exceeded lol_run
  logic       runs_on, long_pair, too_long;

  // The oscillator noise alone gives runs of 50 decisions at the specification's bandwidth,
  // so one long run is no loss of lock. A phase that slips keeps every run long, so two long
  // runs in a row drop lock, and so does a run twice lol_run long or one that fills the count.
  // lol_run = 63 switches the run checks off, for measurements under a slow reference tone.
  assign runs_on   = lol_run != 6'd63;
  assign long_pair = runs_on && long_last && run_next > lol_run;
  assign too_long  = runs_on && ({1'b0, run_next} > {lol_run, 1'b0} || run_next == 6'd63);

  assign run_whole_next = (run_next != 6'd63) ? {1'b0, run_next} :
                          (run_whole < 7'd63) ? 7'd63 :
                          (run_whole == 7'd127) ? run_whole : run_whole + 7'd1;

  // LOCK
  // At ss a loop that holds phase makes slow limit cycles with runs of 20 to 45 decisions until
  // the kick gain has risen, so lock asks for changes that follow each other within lock_window,
  // not for a rate of changes. A slip whose runs fit in lock_window (30) has a frequency error
  // above 1.6%, which the q4 count refuses at every P.
  always_ff @(posedge ref_clk or negedge rstb)
    if (!rstb) begin
      streak    <= '0;
      lock      <= 1'b0;
      run_last  <= '0;
      run_whole <= '0;
      long_last <= 1'b0;
    end else begin
      if (clear) begin
        streak    <= '0;
        lock      <= 1'b0;
        run_last  <= '0;
        run_whole <= '0;
        long_last <= 1'b0;
      end else if (active) begin
        run_last  <= run_next;
        run_whole <= run_whole_next;
        if (changed)
          long_last <= run_last > lol_run;

        if (!tracking) begin
          streak <= '0;
        end else if (!lock) begin
          if (changed && run_last > lock_window) begin
            streak <= '0;
          end else if (changed) begin
            streak <= (streak == 6'd63) ? streak : streak + 6'd1;
            lock   <= ready && freq_ok && streak + 6'd1 >= lock_toggles;
          end
        end else if (lose) begin
          lock <= 1'b0;
        end
      end
    end

  assign lose = active && tracking && lock && (long_pair || too_long || !freq_ok || ref_lost);

  // RECOVERY
  // Before lock a stage may legitimately run for lol_run decisions while its integral settles,
  // so recovery waits for twice that. The run is counted past 63 here, because at 63 the stage
  // that stepped back at lol_run had had only 14 decisions to pull the phase in.
  assign recover = active && !lock && runs_on && (run_whole_next > {lol_run, 1'b0} || run_whole_next == 7'd127);

  // A stage can enter with its integral a unit or two off, when the larger kick of the stage
  // before centred its limit cycle on a fine-fine step of another size. The lower gain then
  // pulls the frequency in so slowly that the run reaches recovery, and the whole acquisition
  // is repeated. One stage back at lol_run settles the offset at the higher gain instead.
  assign step_back = active && !lock && {1'b0, run_next} == {1'b0, lol_run} + 7'd1;

endmodule
