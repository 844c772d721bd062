# logic: gain steps left the next stage with a biased integral and a large phase error

The first staged filter stepped the gains at the first short run of acquisition and at each turning point after it, loading the integral with the mean of the last two turning points.

- **Cause.** The first turning points of acquisition belong to the overshoot, so their mean was 400 lsb (6 units, 2.1 ps of period) above the settled integral of 3440 lsb. A turning point is also where the phase is furthest out, 250 to 300 ps, because of the two cycles of loop latency. Stage 2, with its 22 ps kick, then needed 24 cycles to return, and its own turning points gave an even worse mean.
- **Fix.** Acquisition steps only after three short runs in a row. Each step waits from the turning point until the phase should next cross zero, which is the last run length less two cycles, and the mean of the last peak and trough is then loaded. The acquisition step now loads 3456 lsb against a settled 3436 lsb, and the steps into stages 2, 3 and 4 follow at cycles 50, 56 and 78 at N = 21.
- **Run.** tb/tb_pll_ctrl.sv, case settle_n21, with a per-cycle trace of stage, integral and phase.
