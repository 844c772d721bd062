# loop: the tracking kick is smaller than the oscillator's phase walk at tt

With the phase-noise estimate of benches/osc_noise.py at tt (L·f² = 16.0 dBc·Hz² for the 1/f² part, L·f³ = 81.6 dBc·Hz³ for the 1/f³ part), the model's loop at N = 21 did not lock in any of four seeded runs from reset, and 28 of the 32 runs over N = 14 to 21 did not lock within 1,000 cycles. The same table without noise locks in all 32 runs within 16.5 µs.

- **Cause.** The white part alone gives 0.52 ps rms of period error a cycle, so the phase walks 2.4 ps rms in the 21 cycles of one reference period. The tracking kick at the reset gains (`kp` 1, `m_len` 2) is 4 × 2 × 0.22 ps = 1.75 ps a decision at the 525 MHz code, so the proportional path cannot follow the walk. The phase wanders by ±60 ps in runs of more than `lol_run` (16) equal decisions, and lock never rises. The 1/f³ part, with its corner at about 3.6 MHz, wanders as far on its own (13 of 16 runs unlocked with the white part removed).
- **Fix.** Not in the model. Larger tracking kicks help but do not cure it on the present table: with `kp` 2 and `m_len` 4 (7 ps) 6 of 32 runs stayed unlocked and lock fell within the 1 ms jitter record at N = 21, while the noiseless limit cycle grew from 2.0 to 8.1 ps. The kick, the integral gain and the lock rules need choosing against this noise, and the phase-noise estimate is itself an estimate.
- **Redesigned dco.** With its own estimate (16.4 dBc·Hz², 79.7 dBc·Hz³, 0.55 ps of period error a cycle) 18 of 32 runs did not lock and lock fell within the 1 ms record at N = 21. Without noise all 32 runs locked, worst 18.6 µs.
- **Run.** `strobe-model figures` on the table and block figures that the model bench measured at tt (`make model CORNER=tt`, the run that printed pn_white_dbc_hz2 = 15.9937 and pn_flicker_dbc_hz3 = 81.6249), with `--reg` overrides for the trials; the linear test table with the same noise gave 10 of 16 runs unlocked at the reset gains, so the R limit of doc/failures/loop-carry-ratio.md is not the cause.
- **Later.** The noise in these runs came from the period of the band the ring started in, 2.2 times too large (doc/failures/model-noise-start-period.md). With that mended, the gains set for each N (doc/failures/loop-gain-band-unit.md) and the lock rules of doc/failures/loop-lock-rule-noise.md, every run at tt locked.
