# logic: a ramped carry with R 10 units off ran out of fine-fine range

The first ramped carry spread the fine step and the base change over 256 reference cycles, with the tracking window at 12 to 52 units.

- **Cause.** With R = 27 against a true step of 17.1 units the integral must absorb 10 units during the ramp, at 0.039 unit a cycle, while the tracking integral moves 1/16 unit a decision at most. The runs grew past lol_run and lock fell. With the ramp at 512 cycles the integral followed, but starting from 53 it climbed past 63, the end of the fine-fine range, and lock fell again. A ramp in the other direction later ran 17 decisions one way, one more than lol_run.
- **Fix.** The ramp lasts 512 cycles, the window resets to 16 to 48 (track_low and track_high), and the integral runs at the stage-3 gain while a ramp is on. The r_off case then holds lock through carries both ways and learns the step as 14 to 18 units.
- **Run.** tb/tb_pll_ctrl.sv, case r_off (R = 27, drift 0.002 ps a cycle up for 3000 cycles and down for 6000).
