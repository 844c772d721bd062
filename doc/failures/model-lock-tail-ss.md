# model: rare starts at ss locked after 20 µs

- **Seen.** Over 4,096 seeded reference phases a N the model gave a worst lock time of 20.25 µs at ss (N = 20, seed 2517), 18.13 µs at tt and 17.33 µs at ff, where 64 phases a N had given 18.93, 16.49 and 16.53 µs. At ss about one start in 4,000 a N passed 20 µs; seeds 5001 to 9096 gave 20.41 µs at N = 17 and 20.09 µs at N = 20 (`strobe-model figures` on the inputs of signoff sim runs of the model bench at each corner, this round).
- **Cause.** The loop settles late, and lock follows it. In N = 17, seed 5176, stage 3 handed over to tracking at cycle 358 with the integral 0.8 units above where it settled. That is 7 ps of phase a reference cycle, three times the tracking kick of one unit (2.2 ps), so the phase ran to +139 ps before the integral, at 1/16 unit a decision, turned it. The kick gain, which starts at kp = 1 and moves only at the end of each window of 64 decisions, was still at 1, and the phase swung in runs of 35, 42 and 34 decisions until the level reached 1.56 and two short runs locked at cycle 512. In N = 20, seed 6793, stage 3 lasted 3 cycles and handed over 1.5 units off at an integral gain of 1/32; the run of 61 that followed stepped back a stage at 49, and lock came at cycle 504.
