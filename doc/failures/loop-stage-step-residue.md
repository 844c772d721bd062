# loop: the step to stage 3 keeps most of a frequency step in the integral

## Symptom

With the trim held, the closed transistor run at tt locked, but its phase error still rose at every edge after the step to stage 3: 40.9, 112.6, 119.3, 136.8, 140.3 and 150.4 ps against a bound of 173.1 ps. The model from the same start did the same (to 129.5 ps at the last edge). At ss the error settled near −70 ps and stayed there for five edges.

## Cause

In stage 2 the integral moves 1/4 unit a decision. The logic steps to stage 3 after the second run of decisions no longer than `settle_run`, which at a 3-unit step came after seven decisions (five one way, two back). The integral had then moved less than one unit, and the mean of its last peak and trough, which the step loads, left the ring about 2.5 units fast at tt (a drift of about 22 ps a cycle, read from the deck's decision-free frames at the same count). The stage-3 kick is 4 units for two `q4` cycles, about 12 ps a cycle at tt, so the error grows until the integral, at 1/8 unit a decision, has taken up the rest. In stage 2 the frequency error is carried by the duty of the kicks rather than by the integral, so a peak and trough of the integral do not measure it.

## Fix

Not in the bench. The logic could load the integral at a stage step with the base plus the mean kick of the last runs (kick units × kick length × 4 / N, times the mean decision), or wait for the integral to settle before it steps. The bench's step of 3 units is kept, since a smaller step would not stand above the deck's own drift.

## Run that showed it

`signoff sim signoff/pll.toml loop --corner tt` on the bench with the trim held (see benches/loop.md).
