# logic: a stage step dropped the frequency error carried by the kick

A stage step loaded the integral with the mean of the last peak and trough. In a limit cycle whose runs are unequal, part of the frequency error is held by the duty of the kick rather than by the integral, and the step threw that part away.

- **Symptom.** The closed transistor run at tt stepped to stage 3 after seven decisions of stage 2 (five one way, two back) with about 2.5 of a 3-unit step still in error, and the stage-3 kick could not hold it, so the phase error grew at every edge (doc/failures/loop-stage-step-residue.md).
- **Cause.** Over a limit cycle the ring's mean frequency is the integral plus kick × (ring cycles of the kick / N) × the mean decision. The peak and trough of the integral measure only the first term.
- **Fix.** The step adds the second term, with the mean decision taken over the last two complete runs (late +1, early −1). The kick lasts 4 ring cycles a `q4` cycle, less 2 when it reaches position P − 1, where kick_timer cuts it at the falling `q4` edge. Stages 1 to 3 count their fine-fine kick, and stage 0 counts kp_acq fine codes as kp_acq·R units, with R of the step above the code. The divide is combinational in the `ref` domain.
- **Side effect.** Two runs can be unequal because the phase is still settling rather than because of a frequency error, and the term then moves a centred integral. In the noiseless filter bench at N = 14 the step into stage 2 came after runs of 3 and 6 decisions and loaded 146 lsb (2.3 units) away from the settled integral, so lock came at cycle 197 against 184 before. Over N = 14 to 21 the override starts locked at cycles 113 to 197 (105 to 184 before) and the full starts at 349 to 385 (338 to 367), all inside their limits. A dead zone of one decision of imbalance did not help (105 to 200). On the logic bench's noisy tables the hand-over to lock took 96 cycles on average over the 25 lock cases, against 93 before.
- **Run.** tb/tb_stage_step.sv checks the carried term to the lsb at stages 0 to 3, both signs and an even cycle. tb/run.sh and the logic bench as in rtl/README.md and tb/logic/README.md. The closed transistor run was not rerun here.
