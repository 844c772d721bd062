# dco: period noise from a coarse time step

## Symptom

The first full run at tt reported one fine reversal (a step of -0.05 ps at band 11 between codes 13 and 14), and the fine steps at band 11 jumped between 1.3 and 34 ps without the three-node pattern seen at band 14.

## Cause

That fine tier ran with a fixed step of 1/50 of the slowest period of the band, which was 60 ps at band 11. We held band 11, fine 32 in eight windows with ffine alternating between 32 and 33, and measured each window as the bench does:

| Steps a cycle | Mean period (ps) | Spread of one code, sd (ps) |
|---|---|---|
| 50 | 2666.7 | 0.26 to 0.70 |
| 100 | 2621.2 | 0.28 to 0.31 |
| 200 | 2608.0 | 0.04 to 0.08 |

The step also biases the period (by 59 ps between 50 and 200 steps), so periods are compared only within one run at one step.

## Fix

The fine tier runs at 80 steps a cycle of its band's middle code, where the spread stays far below the smallest fine step (5.2 ps in the tt run). The fine-fine tier keeps 200 steps a cycle, where the spread is about a quarter of the mean fine-fine step (0.31 ps). Every run uses one fixed step for all its codes, and the band tier uses the step of band 15 for every band, because a step chosen per band showed up as a false coarse step of 470 ps between bands 7 and 8.

The margin in the fine-fine tier is thin: the tt run had no reversal, but its smallest step at band 11 was 0.09 ps.

With three-cycle holds and crossings through a cubic, we held band 14, fine 32 and 33 in turn, six times each, on the tri-state keeper design at tt:

| Steps a cycle | Spread of one code, sd (ps) | Fine step, mean and sd (ps) |
|---|---|---|
| 50 | 0.35 | 5.23, 0.62 |
| 50, trtol = 1 | 0.19 | 5.07, 0.20 |
| 100 | 0.11 | 5.32, 0.03 |

At 50 steps a single fine step can read 30% off, which the ratio of the largest to the smallest fine step cannot absorb, so the fine tier now runs at 100 steps a cycle. The spread at 100 steps is a fixed pattern that repeats from hold to hold and cancels in the step.

## Run that showed it

`signoff sim` of the dco bench at tt on the first design, the eight-window runs at 50, 100 and 200 steps a cycle, and the twelve-hold point runs of the second design, all outside the repository.
