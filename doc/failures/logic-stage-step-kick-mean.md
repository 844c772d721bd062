# logic: a stage step dropped the frequency error carried by the kick

A stage step loaded the integral with the mean of the last peak and trough. In a limit cycle whose runs are unequal, part of the frequency error is held by the duty of the kick rather than by the integral, and the step threw that part away.

- **Symptom.** The closed transistor run at tt stepped to stage 3 after seven decisions of stage 2 (five one way, two back) with about 2.5 of a 3-unit step still in error, and the stage-3 kick could not hold it, so the phase error grew at every edge (doc/failures/loop-stage-step-residue.md).
- **Cause.** Over a limit cycle the ring's mean frequency is the integral plus kick × (ring cycles of the kick / N) × the mean decision. The peak and trough of the integral measure only the first term.
- **Fix.** The steps out of stages 2 and 3 add the second term, with the mean decision taken over the last two complete runs (late +1, early −1). The kick lasts 4 ring cycles a `q4` cycle, less 2 when it reaches position P − 1, where kick_timer cuts it at the falling `q4` edge. The divide is combinational in the `ref` domain.
- **Why not at every step.** Two runs can be unequal for reasons other than a frequency error: the phase may still be settling from the pull-in, and on a graded fine-fine tier the up kick (lines above the base) and the down kick (lines below) move the period by different amounts, so a centred limit cycle has unequal runs. The term then moves a centred integral. On today's ff table band 11 moves 0.57 ps a unit between fine-fine counts 16 and 32 and 0.10 ps between 32 and 48, where the loop at N = 21 settles. With the term at every step, as first written (stage 0 counting kp_acq·R units), lock_ff_n21 never locked and the seven write cases at ff and N = 21 missed. The other forms, run on the logic bench with today's tables (the first with the old tt table):

| Steps that add the term | Misses other than the drift cases |
|---|---|
| every step | lock_ff_n21 and 7 write_ff_n21 cases |
| out of stages 1 to 3 | lock_ff_n21 and 7 write_ff_n21 cases |
| every step, an imbalance of one decision taken as 0 | write_ff_n21_after_50 and _after_180 |
| out of stages 2 and 3 (kept) | write_ff_n21_after_50 and _after_180 |
| out of stage 3 only, or none | none |

- **Left open.** The form kept still misses two write cases at ff, N = 21, and lock_ff_n21 takes 160 cycles from the hand-over (17.25 µs from reset release), the longest of the lock cases. In the noiseless filter bench it moves the override start at N = 20 from cycle 105 to 132 and the full starts from 338 to 367 to 338 to 377 (tb/run.sh). The term would need the weight of the kick's own lines, which the logic does not know. The closed transistor run was not rerun here, so the repair of the symptom above is not shown on transistors.
- **Run.** tb/tb_stage_step.sv checks the carried term to the lsb. The logic bench and tb/run.sh as in tb/logic/README.md and rtl/README.md.
