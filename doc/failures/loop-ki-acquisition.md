# loop: a tracking integral of 1/8 unit held the ff loop out of lock

To track the flicker wander in the slower bands, `ki_shift` 3 (1/8 unit a decision) was tried for N = 14 to 17.

- **Cause.** `ki_shift` also sets the integral gains of acquisition stages 1 to 3, which double with it. On the ff table at N = 17, whose code lies at fine-fine 48.5 next to the top of the window, the loop then swung ±1.5 ns between fine 38 and 39 with a carry almost every cycle, and lock came at cycle 985 of 1000 in all four runs.
- **Fix.** `ki_shift` stays at 4 or above. The slow bands get their tracking strength from the kick instead.
- **Run.** `strobe-model lock --n 17` on the ff table of the clean-clone run of `make check`, seeds 1 to 4, with `ki_shift` 3 and 4.
