# loop: the closed run at tt ran away after two sign changes

## Symptom

On the redesigned dco the closed transistor run at tt, started at stage 2 with a 3-unit step from the settled count of 27.08 (band 13, fine 36), gave these phase errors at its twelve reference edges:

26.6, 62.6, 91.7, 62.9, 19.1, −10.5, −41.0, 66.1, 168.6, 230.6, 263.7, 298.4 ps

It changed sign twice and then ran to 298.4 ps against its bound of 152.2 ps. The model from the same start stayed within 77 ps.

## Cause

We summed the fine and fine-fine code lines in the deck and read the trajectory cycle by cycle.

- The first two cycles ran at count 30 before any decision, and the phase moved by 36 ps a cycle, where the open run's period and unit (0.414 ps) predicted 26 ps. The 16-unit kicks of stage 2 then brought the error back through zero at the sixth edge.
- The logic stepped to stage 3 after the second short run of decisions and loaded the integral with the mean of its last peak and trough, about 28. The kick fell to 4 units, and over the last three cycles the ring held counts 25 to 30 and the phase moved by 33 to 35 ps a cycle. The deck thus ran about 1.6 ps faster than the open run had measured at the same count, against a stage-3 kick of about 13 ps a cycle.
- A line through the period of every ring cycle against its count left a residue that fell by about 1.5 ps from the first half of the run to the second at the same count. The duty trim search runs in every acquisition stage and steps the dcc's code every three reference cycles, while the open runs end before it starts. The CK duty of the run moved from 52.1/48.8% to 52.9/48.1% over the same cycles, and its chop toggled every reference cycle.
- Successive ring cycles in the deck alternate between about 1897 and 1910 ps, because the divide-by-2 loads the ring differently in its two states. The bench averaged an odd number of cycles, which biases a period by up to 13/(2k) ps over k cycles. This is 0.26 ps over the open run's 25 cycles but 0.6 ps over the short runs' 11, so the deck's unit carried up to 0.15 ps of error.

The bench's open runs had measured the deck in another state from the one the closed run ran in. The stage-3 handover is the logic's own part of the loss (see loop-stage-step-residue.md).

## Fix

- Every loop deck holds the duty trim at its reset code (`trim_en` = 0). The trim is verified by the clock bench and the trim benches. In a real start-up its steps are a period disturbance of about 1.5 ps during acquisition, which the integral follows before lock.
- The ring's period is taken over an even number of cycles.
- The deck's unit comes from two open runs alike, each timed from 5 ns after enable to the first `fb` edge (about 25 cycles), in place of two 11-cycle short runs.

## Runs

- Before: `signoff sim signoff/pll.toml loop --corner tt` on the previous bench, the run described above (2876 CPU seconds).
- After: the same command on the bench with the fix gave locked = 1, 2 sign changes and a swing of 150.4 ps against a bound of 173.1 ps (benches/loop.md).
