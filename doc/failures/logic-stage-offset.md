# logic: a stage entered a unit or two off and repeated the acquisition

On the dco tables of the model bench, acquisition from the hand-over to lock took 179 cycles at ff (N = 15) and 205 at tt (N = 17) with the logic as it was, and up to 220 cycles once the kick had been cut before the ref edge.

- **Cause.** Each stage step loads the integral with the mean of the last peak and trough, which is the centre of that stage's own limit cycle. On a graded fine-fine tier the up kick (lines above the base) and the down kick (lines below it) of 16 units do not move the period by the same amount, so the centre moves with the kick size. At ff, N = 21, the centres were 37.4 units in stage 2, 39.4 in stage 3 and 40.8 in tracking. The next stage then starts 1.5 to 3.4 units off, about 6 ps a cycle of phase drift at N = 15, and at 1/16 unit a decision the tracking integral needs about 25 decisions to remove it. The run grew past twice lol_run and recovery sent the loop back to stage 0, which costs the whole acquisition again.
- **Fix.** Before lock, a run that passes lol_run steps the gains back one stage with the codes kept. The higher gain removes the offset within a few decisions, and the stage steps on again from its own mean. Recovery to stage 0 still follows a run of twice lol_run.
- **Tried and dropped.** A step back at lol_run/2 left ff, N = 21, unlocked, because the loop then stepped back and forth between stages 3 and 4. Keeping the kick of the stage and raising only its integral gain made stage 1 at the acquisition gain oscillate without settling at ff, N = 18, and gave 295 cycles at ff, N = 15, with stage 1 left out. A step back from tracking alone gave 192 cycles at ff, N = 21.
- **Run.** A scratch program on the model library that starts each N from reset with the registers of the model bench and prints the cycles from the hand-over `restart` to the rising `lock`, on the tables of tests/cases/logic and on the model_table.csv and model_figures.txt that the model bench had measured at each corner. With the fix the longest were 116, 123 and 94 cycles (tt, ss, ff) on the committed tables and 116, 153 and 169 on the model bench's tables, against the 150 + 32 that the filter bench allows (acquisition and one lock window).
