# loop: the closed run's lock rule passed a run that drifted away

## Symptom

The closed transistor run at tt gave the errors 16.4, 49.3, 60.5, 47.9, 13.7, −7.5, 40.9, 112.6, 119.3, 136.8, 140.3 and 150.4 ps and was judged locked, with 2 sign changes and a swing of 150.4 ps against a bound of 173.1 ps. After the step from stage 2 to stage 3 its error rose at every edge.

## Cause

`locked` asked only for two sign changes inside 2 (kick + |drift|). Two crossings can come from the stage-2 kicks before the loop loses phase, and the first can come from drift alone. The bound is a peak, so a run that drifts away slowly ends inside it. Nothing in the rule asked whether the last stage's kick outran the drift, which is what a bang-bang loop needs to hold phase.

## Fix

`strobe-meas lock closed` takes each edge's decision and the kick of the frame after it, read from the deck's `v(early)` and code lines, fits e(k+1) − e(k) = D − g θ(k) s(k−1) by least squares, and needs g within 0.5 to 2 and g θ_last above the last stage's drift, besides the old conditions (benches/loop.md, Lock judgement). On the sequence above it fits g = 0.67 to 1.14 and a last-stage drift of 17.5 to 35.5 ps against a correction of 8.1 to 13.8 ps, so `locked` is 0. The sequence is a unit test of the judgement.
