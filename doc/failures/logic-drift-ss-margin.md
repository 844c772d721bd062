# logic: the drift cases miss the 1.5 ps step tolerance on today's tables

The drift cases judge every period change in lock against the decision two cycles before it, with a tolerance of 1.5 ps. On the tables measured before the cell-15 change the case with R 10 units below the true step of the ss table passed with a worst change of 1.499 ps, and the other 23 stayed between 0.83 and 1.42 ps.

- **Symptom.** After the abort on a write of N every start from reset begins its search about ten cycles later, because the model writes N at reset release, and the same case then met other noise samples and missed by one change of 1.501 ps. On the tables measured on today's dco, 9 to 13 of the 24 drift cases miss with worst changes of 1.51 to 1.75 ps, with the logic before this round's changes (13), without the kick's mean at the stage steps (11) and with it at the steps out of stages 2 and 3 (9). The misses are at the largest step of the tt table (11.90 ps at fine 54 of band 13, with R 8 and 10 units low) and at most of the ss cases, with R right or off either way.
- **Cause.** Each miss comes during or after a carry, where a wrong R leaves a period step for the integral to take up, and the ramp's dither moves fine by one code and the base by three quarters of the set R for single `q4` cycles. On top of the kick and the ring's noise this reaches the tolerance. The new tables have larger and more uneven steps (tt 5.15 to 11.90 ps between neighbouring codes of band 13, against 5.64 to 11.70 ps in band 14 before).
- **Fix.** None yet. The tolerance is not eased and the seeds are not changed. A ramp whose base moves in smaller steps, or R learned before the first ramp, would take the margin back.
- **Run.** Logic bench on the committed and on the regenerated tables, with a scratch copy of judge.cpp that keeps the worst change whether or not it is wrong.
