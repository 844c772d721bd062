# logic: the fine FLL jumped to the ends of the fine range

The first fine FLL moved fine to 0 or 63 after its second window at every N, so each search ended pinned, retried a band and raised `cal_fail`.

- **Cause.** The rounding shift of the step was computed in the 3-bit width of the window's logarithm. For the 16-cycle window the shift of 4 + 4 wrapped to 0, so an error of zero still gave a step of 128/16 codes, clamped to 63.
- **Fix.** The shift amounts are widened to 4 bits. The same searches end at the expected codes (band 12, fine 32 at N = 21 on the linear table) and lock.
- **Run.** tb/tb_pll_ctrl.sv, cases search_n14 to search_n21, with the window counts, errors and steps printed.
