# loop: the lock rules read the oscillator noise as loss of lock

With the phase-noise estimate on and the noise at the right period, the loop tracked at every N (10 to 16 ps rms phase error at the bbpd), yet lock rose late and fell again.

- **Cause.** At a bandwidth under 2.5 MHz the residual phase error is dominated by the oscillator's flicker wander near the loop's own natural frequency (0.5 to 1 MHz), whose half period is 12 to 25 reference cycles. A locked loop therefore gives runs of up to 30 to 50 equal decisions in 4 ms, and many 32-decision windows with fewer than 6 changes. The rule that dropped lock on one run longer than `lol_run` (16) fired within a few hundred cycles at N = 17, for example on a run of 17 decisions with the phase error at −5 to −12 ps, and lock took up to 26 µs from reset because windows failed the change count.
- **Fix.** One long run no longer drops lock. Lock falls on two runs in a row longer than `lol_run`, which a slipping phase always gives, on a run longer than twice `lol_run` or one that fills the 6-bit count, on a wrong frequency count and on a lost reference. `lol_run` is 48 and `lock_toggles` 4 at reset. With 40, N = 17 still lost lock on two runs of 41 when the loop sat in a segment of the measured sweep with two thirds of the band's mean unit. `lol_run` = 63 switches the run checks off for the transfer measurement.
- **Run.** `strobe-model figures` on the tt table of the clean-clone run with its phase-noise estimate: 0 of 32 runs unlocked and a worst lock time of 18.45 µs after the fix. With the final design, locked runs of 50,000 reference cycles at every N and two seeds (a scratch command around `Loop`, `lol_run` at 40) gave no loss of lock, with runs of up to 46 decisions and no two runs in a row both longer than 38.
