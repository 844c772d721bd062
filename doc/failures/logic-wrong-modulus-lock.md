# logic: lock stays high while the prescaler divides by the wrong ratio

With the loop locked at N = 21, the model forced the prescaler to divide by 20 (a wrong S) and ran 300 more reference cycles. `fb` then slips one oscillator period a cycle against `ref`, and `lock` stayed high throughout.

- **Cause.** The slip makes the bbpd decisions alternate in runs of 8 to 12 cycles (about half of the 21 cycles it takes `fb` to slip a whole reference period), which is shorter than `lol_run` (16), so the run check never fires. The integral walks back and forth by those runs and does not pull the ring, because a phase that slips through whole reference periods gives the bbpd no net sign. CK therefore stays at 21 × 25 MHz and the frequency check (CK divided by four against 8N over 64 cycles) sees the right count. No check looked at the divider.
- **Fix.** freq_monitor also counts `q4` over the same 64-cycle window, from the free-running count that the FLL uses, and expects 64P. With `cal` low the prescaler gives exactly P `q4` edges a frame, so the count is 64P while `fb` stays on `ref`. The divider at 20 gives 336 and at 22 about 305 against 320. `freq_ok` needs both counts within freq_tol. The `q4` count is read two reference cycles after its window ends, because the Gray-coded count lags by two edges, and the first window after `restart` is counted whole.
- **Limit.** With S = 0 both in the register and in the slipped divider (N = 16 or 20 with P off by one), `q4` stays at fdco/4 and neither count sees the slip. Only `fb` itself would, and it is not an input of the logic.
- **Run.** `Loop::force_modulus(20)` in a scratch program on the linear test table of model/tests/test_loop.cpp, seed 2, after lock at cycle 153 and 20 held cycles: the phase error stepped by 1900 to 1907 ps a cycle, the decisions ran 8 to 12 cycles each way, and `lock` read 1 at all 300 cycles. After the fix, `bash tb/run.sh` gave wrong_s_locked_divider_20 and _22 passing, lock falling 19 cycles after the slip in both.
