# model: lock time and bandwidth were printed past runs that failed

`strobe-model figures` printed `lock_time_us` and `bandwidth_mhz` when some of the runs behind them had failed, and the model bench ran the model without noise when it had no phase-noise estimate. Each could pass a row on a loop that does not hold lock.

- **Cause.** A run that locked and then dropped within its 24-cycle hold counted with the time of its drop, which can lie under the worst held run. The bandwidth left out every N whose lock fell and took the worst of the rest. A transfer in which no tone reached 1/√2 kept the start value of 0.1 MHz, and one in which the 11 MHz tone still reached it gave 11 MHz. benches/model.py went on without noise when benches/osc_noise.py was missing.
- **Fix.** One failed run withholds `lock_time_us`, and each such run is printed as `unlocked_run_nN`. An N left out, for lock or for a transfer without a −3 dB point among the tones, withholds `bandwidth_mhz`. The figure is withheld rather than the tool stopped, because the lock time, the transfer and the jitter come from runs of their own. The bench fails when the estimate is missing or is not a number, as when any other input run fails, and it still prints what it had measured and what the model printed. Unit tests cover made-up runs, a model loop whose reference stops inside the hold, flat transfers and the bench with its estimate removed.
- **Run.** `make model CORNER=tt` on this change (15.85 µs, 2.242 MHz, every run locked), and `strobe-model figures` from the previous and this build on that run's table with a larger noise, where the previous build printed 1.190 MHz with 3 of 8 N left out and 43.11 µs with 9 of 32 runs unlocked (model/README.md, "Figures withheld past failed runs").
