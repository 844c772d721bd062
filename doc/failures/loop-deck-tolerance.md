# loop bench: the whole deck's period follows the truncation tolerance

## Symptom

While looking for cheaper settings for the check, a scratch copy of the loop bench's closed deck at ff (commit 1b0bb37's clean-clone run, band 11, fine 44, cut to 48 ns) was run at three settings of `xtrtol`, which sets the truncation tolerance where d_cosim is in the deck. The ring's mean period over pairs of cycles from 20 ns moved with every halving of the tolerance:

| xtrtol | Time points | Newton iterations | Mean period from 20 ns |
|---|---|---|---|
| 3.5 | 3,593 | 13,904 | 1891.68 ps |
| 7, as in the bench | 2,240 | 9,286 | 1905.01 ps |
| 14 | 1,513 | 6,654 | 1924.07 ps |

The same test on the clock deck of tt sample 1 held its decisions: `reltol` 3e-4 or `trtol` 3.5 in place of the defaults gave the same four decisions, with cp - cn within 1.4 mV of the bench's at each (a third of a code).

## Cause

Not found yet. The truncation error of the whole deck's edges is controlled by `xtrtol` with the bench's 38 ps largest step, and at 7 the step is set by that error, not by the largest step. The dco bench, whose steps are fixed and which was checked against smaller steps (doc/failures/dco-bench-step.md), does not see this, so part of the deck's shift from the dco alone (-12.4 ps at ff) may be numerical.

## Fix

None yet. The loop bench's rows take the deck's period and unit from open runs at the same setting, so an error common to the runs falls out of the lock judgement, but the deck's shift, the model's inputs and the code that the bench lands on are not shown converged. It is listed in signoff/pending (`loop_deck_tolerance`) and belongs to the work on the model's inputs.
