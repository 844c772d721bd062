# logic: a write of N during the band search or the FLL does not stop them

The model writes its registers through the serial port once reset is released. The sequencer leaves IDLE at the first reference edge with the reset fields, so band_search starts its binary search at once. When a write of N arrives later, `rerun` returns the sequencer to IDLE, which pulses `search` (or `move` to `ovr_band` under override). band_search takes `search` and `move` only in its IDLE phase, so it ignored the command, finished its own search with N changing under it and raised `done`, and fine_fll ran on in the same way.

- **Symptom.** With the override written at reset release, OPEN ran at the band that the search found instead of `ovr_band`. Without override, writing N = 14 or 15 50 to 120 reference cycles after reset release raised `cal_fail` in band 9 or 10 at fine 63, and a write during the FLL took up to 491 cycles to lock.
- **Cause.** `rerun` reset the sequencer but not band_search or fine_fll, and a command pulse that arrives while band_search is busy is lost.
- **Fix.** band_search and fine_fll take `rerun` as a synchronous abort to their idle state, with `done` and the FLL's code load held low at that edge. The sequencer's `search` or `move` of the next cycle then starts from the beginning with the new N.
- **Run.** The logic bench's write cases write N = 14 (from a start at N = 21) and N = 21 (from N = 14) 0, 10, 50, 80, 120, 180 and 250 cycles after reset release on the tt, ss and ff tables. With the logic before the fix, 8 of the 42 missed with `cal_fail` (tt N = 14 and 21 at 80, ss N = 21 at 80, ff N = 14 at 50 and 80, ff N = 21 at 10, 50 and 80). With the fix all 42 lock within 20 µs of the write at the new N.
