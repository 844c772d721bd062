# logic: drift_ss_largest_step_r_minus10 sits on the 1.5 ps step tolerance

The drift cases judge every period change against the decision two cycles before it, with a tolerance of 1.5 ps. The case with R 10 units below the true step of 35 units on the ss table passed with a worst change of 1.499 ps against its decision, and any change of the noise realisation moves it across.

- **Symptom.** After the abort on a write of N, every start from reset begins its search about ten cycles later, because the model writes N at reset release. The drift case then meets other noise samples, and it misses with one change of 1.501 ps (two of up to 1.533 ps without the kick's mean at the stage steps). The other 23 drift cases pass with worst changes of 0.83 to 1.42 ps.
- **Cause.** The change comes during a carry ramp, where the ramp's dither moves fine by one code and the base by three quarters of the set R (19 units against a true 35), so each dither bit moves the period by about 16 units for one `q4` cycle. On top of the kick and the ring's noise this reaches the tolerance.
- **Fix.** None yet. The tolerance is not eased and the seed is not changed. A ramp whose base moves in smaller steps, or R learned before the first ramp, would take the margin back.
- **Run.** Logic bench on the committed tables with a scratch copy of judge.cpp that keeps the worst change whether or not it is wrong.
