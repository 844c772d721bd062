# model: the oscillator noise took the period of the band the ring started in

The period noise of the model was set up once, when `dco_en` first rose, from the period of the ring at that moment. The searches start the ring in band 8, near 310 MHz at tt, so every later cycle at 525 MHz carried the white period error of a 310 MHz ring.

- **Cause.** `PeriodNoise` turned L·f² into a fixed period error, √(L·f²/f0³), with f0 of its first period, and the flicker sections likewise scaled by that period. At tt this gave 1.21 ps of white period error a cycle at N = 21 where the estimate gives 0.55 ps, and 1.7 times its flicker. The rms phase error at the bbpd was 55 to 69 ps in three 4000-cycle runs at N = 21, and 15 ps with the white part alone.
- **Fix.** The period error is worked out at every cycle from the period that cycle runs at. The estimate holds at its own frequency (525 MHz) and moves by 20 log(f0 / 525 MHz) elsewhere, so the jitter of a period grows with its square root, as in a ring of fixed stages. The white phase walk is then 2.5 ps rms a reference cycle at every N. A unit test sets the source up at a period 1.7 times longer and checks the jitter of the ring at its own period.
- **Run.** `strobe-model figures` on the model table and figures of the clean-clone run of `make check` at tt, with the estimate of that run (16.3958 dBc·Hz², 79.6841 dBc·Hz³). With the fix the rms phase error at N = 21 and the reset gains came to 10.6 ps and the free-running figure of the ring was unchanged.
