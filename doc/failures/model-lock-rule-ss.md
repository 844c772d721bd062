# model: lock refused at ss while the loop held phase

- **Seen.** With 64 seeded reference phases a N, the model bench gave a worst lock time of 20.69 µs at tt (N = 17) and 22.33 µs at ss (N = 16) against 20 µs (signoff sim of the model bench at each corner, this round). Four phases a N had given 17.37 and 22.25 µs. In the slow starts at ss the phase error stayed within about ±100 ps for a hundred cycles or more under tracking gains before lock rose.
- **Cause.** Lock asked for 4 decision changes in a window of 32 tracking decisions. At ss the kick gain starts from kp, which is low against the ring's flicker wander there (83.9 against 78.8 dBc·Hz³ at tt), so until the kick gain has risen a loop that holds phase makes slow limit cycles with runs of 20 to 45 decisions. Its windows then hold 2 or 3 changes, and lock waited until the noise gave a window of 4. A few starts also passed a run of 63 before lock. The filter's run count stops at 63, so with lol_run at 48 recovery to stage 0 came at 63, 14 decisions after the step back to the higher gain, and the acquisition ran again (about 100 cycles) while the phase was already coming back.
- **Fix.** Lock rises at a decision change once two changes in a row have each ended a run of at most 30 decisions (lock_toggles 2, lock_window 30), with the last frequency count right and the trim done. Two runs of a slip that short mean a frequency error above 1.6%, which the `q4` count refuses at every P. lock_detect counts the run past 63, so recovery before lock waits for twice lol_run, as the rule was written.
- **Run.** Scratch sweeps of `strobe-model lock` at N = 14 to 21 and seeds 1 to 256, on the tables, block figures and phase-noise estimates of the model bench's runs at each corner. The worst lock times were 20.69, 25.69 and 18.77 µs at tt, ss and ff with the old rule, and 17.17, 19.25 and 16.69 µs with the new one. The new lock rule with recovery still at 63 gave 20.57 µs at ss. Seeds 257 to 512 and 513 to 768 at ss gave 18.85 and 18.33 µs with the new logic. No start lost lock within 2,000 cycles after it rose, with either rule, over seeds 1 to 64 at every corner.
- **Left.** The slowest starts at ss now come from acquisition, where a run of 49 or more steps a stage back, or long runs in stage 3 hold off the step into tracking.
