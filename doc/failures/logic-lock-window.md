# logic: lock rose during a long run of equal decisions

- **Cause.** The count of decision changes in the lock window was cleared only at restart, so it still held the changes of acquisition and the intermediate stages when tracking began. At N = 21 lock rose at cycle 97 in the middle of a 36-decision run with the phase at −140 ps, and fell again the next cycle on the run-length rule.
- **Fix.** Each gain step clears the window and its count, so lock is judged on decisions under tracking gains only.
- **Run.** tb/tb_pll_ctrl.sv, settling cases at N = 14 to 21, traced per cycle.
