# model: the transfer runs lost lock on a full run count at ff

The first form of the new loss-of-lock rule also dropped lock on a run that fills the 6-bit count of equal decisions (63), whatever `lol_run` said.

- **Cause.** The transfer measurement sets `lol_run` to 63 under the tone, because a slow tone gives long runs that a locked loop follows. Without noise at ff a 0.1 MHz tone gave runs of more than 63 decisions at N = 17, lock fell, and `strobe-model figures` stopped with an error, which would have failed the whole model bench.
- **Fix.** `lol_run` = 63 switches both run checks off, as it did before. A unit test of lock_detect runs 200 equal decisions of each sign with `lol_run` at 63.
- **Run.** `strobe-model figures` on the ff table of the clean-clone run of `make check`.
