# logic: lock stays high while the prescaler divides by the wrong ratio

With the loop locked at N = 21, the model forced the prescaler to divide by 20 (a wrong S) and ran 300 more reference cycles. `fb` then slips one oscillator period a cycle against `ref`, and `lock` stayed high throughout.

- **Cause.** The slip makes the bbpd decisions alternate in runs of 8 to 12 cycles (about half of the 21 cycles it takes `fb` to slip a whole reference period), which is shorter than `lol_run` (16), so the run check never fires. The integral walks back and forth by those runs and does not pull the ring, so CK stays at 21 × 25 MHz and the frequency check (CK divided by four against 8N over 64 cycles) sees the right count. Neither check looks at `fb`.
- **Fix.** Not made here, as the logic is not part of the model. A check that counts oscillator cycles per `fb` period, or `fb` edges per 64 reference cycles against 64, would see the slip at once. The loop cannot tell a wrong divide ratio from a right one through CK alone.
- **Run.** `Loop::force_modulus(20)` in a scratch program on the linear test table of model/tests/test_loop.cpp (1905 ps at band 12, fine 32, ffine 32, 6 ps a fine code, 0.35 ps a fine-fine unit), seed 2, after lock at cycle 153 and 20 held cycles. The phase error stepped by 1900 to 1907 ps a cycle, the decisions ran 8 to 12 cycles each way, and `lock` read 1 at all 300 cycles.
