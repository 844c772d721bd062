# logic: a wide fixed window left no room for a ramp with R too high

To let R reach the 38 units that the ss tables measure, the tracking window was first widened from 16 to 48 to a fixed 8 to 56. The logic bench's drift case on the smallest step of the ss table, with R set 8 units above the true 24, then lost lock, and so did the same case on the tt table (18 true, 26 set).

- **Cause.** During a ramp up, the base must fall by the residue of the wrong R (8 units) and by the drift of the case during the 512-cycle ramp (0.004 ps a cycle, about 6 units at ss), which takes it 14 units below the low edge. With the edge at 8 the base reached line 0, the integral stopped at its clamp, the residue was left when the ramp ended, and the run of early decisions that followed dropped lock. A shorter ramp of 256 cycles made the filter bench's ramp and r_off cases see wrong-sign steps.
- **Fix.** The window stays at track_low and track_high (16 to 48) and each edge moves out only when the R of the step it carries across would not fit, to (R + 3) / 2 from the centre. For R = 32 set on the ss table the low edge is 14, and the drift cases pass with R right and 8 units off on both tables.
- **Limit.** The room outside an edge is about (64 − R − 3) / 2 units, so an R near 48 leaves 6 units for the residue and the drift. A set R far above the true step is the costly direction, because the residue then pushes the base out of the window.
- **Run.** `bash tb/run.sh`, cases drift_smallest_step_r_high and drift_ss_smallest_step_r_high, with a scratch copy of the bench that printed the codes around the drop.
