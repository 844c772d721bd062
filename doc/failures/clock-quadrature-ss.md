# Clock path: quadrature error at ss with mismatch

- **What failed.** In the clock bench's 10 mismatch samples at ss (`signoff sim signoff/pll.toml clock --corner ss`), the CK to DQS90 error after trim had a mean of -0.34° and a sigma of 0.58°, so the mean minus 3 sigma was -2.07° against the specification's ±2°. tt (-1.18 to 1.17°) and ff (-1.42 to 1.40°) met it.
- **Cause.** The trim step is coarse at ss. The nominal search gave a detector slope of 6.62 mV a code at ss, against 4.36 at tt and 3.36 at ff, which is about 0.28% of duty or 0.5° of quadrature a code. The samples' trim codes spread with a sigma of 0.85 code, which alone gives about 0.42° of sigma. The remaining 0.39°, found by difference, is taken to come from the div2 and ckbuf after the detector, which the trim does not see. The plan's budget assumed 0.14% a step.
- **Fix.** Not made yet. The step at ss has to come down while the range stays 6% at ff and 350 MHz, for example with weaker unit legs and more base legs, or an eighth trim bit, which changes the width of `dtrim` in the logic.
