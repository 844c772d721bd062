# logic: recovery before lock undid stages that were still settling

The first recovery rule returned the loop to stage 0 whenever a run before lock exceeded lol_run (16).

- **Cause.** After a gain step the integral can be two or three units off, and at the stage-3 gain of 1/8 unit a decision it takes 16 to 24 decisions of one sign to correct. At N = 16 the loop reached stage 3, ran 16 decisions, fell back to stage 0, and repeated this for 400 cycles without lock.
- **Fix.** Recovery waits for a run of twice lol_run. A `ref` gap or a phase jump still gives runs far longer than that, and in the ref_gap case the loop returns to stage 0 and locks 127 cycles after `ref` returns. Later stages also need two short runs in a row before they step, which leaves the tracking stage closer to the settled integral.
- **Run.** tb/tb_pll_ctrl.sv, case settle_n16, with a per-cycle trace of the stage, run length and integral.
