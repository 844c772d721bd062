# model: rare starts at ss locked after 20 µs

- **Seen.** Over 4,096 seeded reference phases a N the model gave a worst lock time of 20.25 µs at ss (N = 20, seed 2517), 18.13 µs at tt and 17.33 µs at ff, where 64 phases a N had given 18.93, 16.49 and 16.53 µs. At ss about one start in 4,000 a N passed 20 µs; seeds 5001 to 9096 gave 20.41 µs at N = 17 and 20.09 µs at N = 20 (`strobe-model figures` on the inputs of signoff sim runs of the model bench at each corner, this round).
- **Cause.** The loop settles late, and lock follows it. In N = 17, seed 5176, stage 3 handed over to tracking at cycle 358 with the integral 0.8 units above where it settled. That is 7 ps of phase a reference cycle, three times the tracking kick of one unit (2.2 ps), so the phase ran to +139 ps before the integral, at 1/16 unit a decision, turned it. The kick gain, which starts at kp = 1 and moves only at the end of each window of 64 decisions, was still at 1, and the phase swung in runs of 35, 42 and 34 decisions until the level reached 1.56 and two short runs locked at cycle 512. In N = 20, seed 6793, stage 3 lasted 3 cycles and handed over 1.5 units off at an integral gain of 1/32; the run of 61 that followed stepped back a stage at 49, and lock came at cycle 504.
- **Fix.** Before lock a run of 24 equal decisions quadruples the tracking kick until the decision flips (rtl/kick_gain.sv); a run of 12 still doubles it, and in lock nothing else changed. Four units of kick at the level of kp hold 9 to 10 ps of phase a reference cycle at ss, so the phase stays near zero while the integral pulls the hand-over's error in.
- **Attempts.** The lock rule of two changes in a row (doc/failures/model-lock-rule-ss.md) was the first. The second stepped the gains back a stage at a run of 25 before lock, in place of 49: 21.49 µs at ss, worse, and the same when only tracking stepped back, because stage 3 hands over again with a fresh error. The third quadrupled the kick at a run of 24 in lock as well: 18.89 µs at ss, but it moved the locked loop. The model's rj read 15.149 ps at ss (14.526 before) and 9.796 ps at ff (9.607), while the row `jitter` judges tt, which stayed at 9.281 ps. The quadrupled kick was narrowed to act before lock only, which leaves the locked loop as it was.
- **Run.** `strobe-model figures` over seeds 1 to 4,096 a N on the inputs of signoff sim runs of the model bench at each corner, this round: 18.13, 20.25 and 17.33 µs at tt, ss and ff before, 17.85, 18.89 and 17.25 µs after. Seeds 5001 to 9096 at ss gave 18.85 µs after (20.41 before). No start lost lock within 2,000 cycles after it rose, over seeds 1 to 256 a N at every corner. The bandwidth at every corner, and rj at tt and ff, were unchanged to the last digit; rj at ss read 14.503 ps. signoff sim of the model bench at each corner on the repaired logic, and the clean-clone run of commit 8993113, gave the same lock times, 17.85, 18.89 and 17.25 µs, with bandwidths of 2.255, 2.239 and 2.366 MHz and rj of 9.281, 14.503 and 9.607 ps. The logic bench kept its 15 drift misses (worst 2.11 ps), passed every other case, and its lock from reset fell from 15.81 to 15.33 µs; the filter bench passed its 36 cases. Over 16 noise seeds at ss, rj had a mean of 14.935 ps after and 14.924 ps before, and 6 of the 16 seeds read above 15 ps both times; at tt the mean was 9.58 ps before and after.
