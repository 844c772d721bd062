# logic: a wide fixed window left no room for a ramp with R too high

To let R reach the 38 units that the ss tables measure, the tracking window was first widened from 16 to 48 to a fixed 8 to 56. The logic bench's drift case on the smallest step of the ss table, with R set 8 units above the true 24, then lost lock, and so did the same case on the tt table (18 true, 26 set).

- **Cause.** During a ramp up, the base must fall by the residue of the wrong R (8 units) and by the drift of the case during the 512-cycle ramp (0.004 ps a cycle, about 6 units at ss), which takes it 14 units below the low edge. With the edge at 8 the base reached line 0, the integral stopped at its clamp, the residue was left when the ramp ended, and the run of early decisions that followed dropped lock. A shorter ramp of 256 cycles made the filter bench's ramp and r_off cases see wrong-sign steps.
- **Fix.** The window stays at track_low and track_high (16 to 48) and each edge moves out only when the R of the step it carries across would not fit, to (R + 3) / 2 from the centre. A ramp moves the base by three quarters of R, so the residue of an R that is right or a few units too high is taken up toward the inside of the window. With both, the drift cases pass on the tt and ss tables with R right and 5, 8 and 10 units off either way.
- **Limit.** The room outside an edge is about (64 − R − 3) / 2 units. An R set more than a quarter above the true step again pushes the base outward, by the excess, during each ramp.
- **Run.** `bash tb/run.sh`, cases drift_smallest_step_r_high and drift_ss_smallest_step_r_high, with a scratch copy of the bench that printed the codes around the drop.
