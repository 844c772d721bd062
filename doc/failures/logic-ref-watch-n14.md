# logic: the ref timeout was too slow at N = 14

ref_watch counts `q4` cycles without a ref edge and drops the `lock` output at a fixed count of 31.

- **Symptom.** At N = 14 on the tt table, lock stayed high at the first ref edge after a stop of ten reference cycles (400 ns), where the case at N = 21 saw it low.
- **Cause.** In lock `q4` has P edges a reference cycle, so 31 cycles are 6.2 reference cycles at N = 21 (P = 5) but 10.3 at N = 14 (P = 3). With the two-flop synchroniser the timeout took about 440 ns at N = 14.
- **Fix.** The timeout is 6P + 1 `q4` cycles, six reference cycles at every N and still 31 at P = 5. P is taken as at least 3, so that `q4` at fdco/4 in the searches, up to 14 cycles a reference cycle in band 15 at ff (1401 MHz at fine 0 on today's ff table), cannot reach the timeout with `ref` present.
- **Run.** Logic bench, ref_stop_locked_n14 (new) and ref_stop_locked, both on the tt table: lock held 200 cycles with `ref` present, low at the first edge after the stop and regained. Before the fix ref_stop_locked_n14 missed.
