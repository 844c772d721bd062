# dco bench: a stop passed over

## Symptom

With code changes placed from the ring's own edges, the bench `dco` at tt and the bench `dco350` at tt both failed with "no waveform written". In the band tier the stop after the third edge of band 7's slow end (code 17) never came, and the transient ran to its end at 632 ns. In the 350 MHz probe the same happened after the band change of the second probed band. The loop's next `resume` then started a new transient from time 0, until the wait gave up after 40 stops.

## Cause

The wait stopped on `stop when time = T`. That condition was met 55 times in a row in the band tier, and then passed over once, with no breakpoint or source corner near T. We did not find out why ngspice missed it.

## Fix

- The wait stops on `stop when time > T`, which holds at every point past T, so it can't be passed over. In a scratch run of seven codes at tt the periods moved by 0.005 ps at most against `time =`, and at ff (band 11) by 0.020 ps at most in the fine tier and 0.003 ps in the fine-fine tier, with the same time points within one. The 350 MHz probe at tt then found band 10, and its fine tier had no reversal.
- After each resume the wait checks that the run stopped within four time steps of T, and otherwise prints `dco_wait_failed`, which the bench reports as a failure.

## Runs that showed it

The bench script at tt with the signoff environment, both with and without `--target 350`. The runs at ff and ss had met every stop.
