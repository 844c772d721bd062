# model: a flat segment of the measured fine-fine sweep left the loop without gain

After the merge of the FLL that ends early at an end code, the loop at N = 20 on the tt table settled at fine 48 with its base near fine-fine 20 instead of fine 49 near 44. In one of four seeded runs lock then came 27.65 µs after reset.

- **Cause.** The model bench measures the fine-fine sweep of band 13 at 16, 24, 32, 40 and 48 counts in runs of 50 steps a cycle, and the model read it piecewise. The segment from 16 to 24 changed the period by 0.53 ps (0.07 ps a count) and the one from 40 to 48 by 3.83 ps (0.48 ps a count), where the dco bench's tier run at 200 steps a cycle finds every step within 1.2 times the mean. With the base in the flat segment the kick of 2 counts for 2 `q4` cycles moved the phase by 0.5 ps, runs of 49 stepped the gains back, a run of 63 returned the loop to stage 0, and lock waited until the integral left the segment. The same segments also made the kick at N = 20 1.5 times that at N = 21 and raised its bandwidth.
- **Fix.** The model's own commands (`figures`, `lock`, `nstep`) take the fine-fine sweep of each band as the least-squares line through its points. The period at the base count, and so the fine sweep, stays as measured. A unit test moves one point by 2 ps and checks that the measured sweep has a flat segment and the fitted one none. The fit stays out of the library's reading of a table, because there it gave the logic bench's drift case on the ss table with R 10 units low three wrong-sign period steps of 1.52 ps against its limit of 1.5 ps.
- **Run.** A scratch command around `Loop` at N = 20, seeds 1 to 4, on the tt table of the clean-clone run of `make check` with its phase-noise estimate, traced per cycle with the stage and integral. After the fix `strobe-model figures` with seed bases 0, 10, 20 and 30 gave worst lock times of 15.61, 17.21, 17.41 and 15.41 µs.
