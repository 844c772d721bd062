# loop: the closed transistor run started off frequency and a dead loop could pass it

## Symptom

The first closed transistor runs started under tracking gains at a code predicted from a straight line through the band's fine ends, 0.5 to 1 ps of period off, and the phase drifted 60 to 270 ps in ten cycles (−268 ps at ff). The right-sign test accepted two sign changes or a fitted curvature of the error, which a loop with no correction and 0.5 ps of noise passes about half the time.

## Cause

- The start code came from the dco alone, while the whole deck runs about a fine step slower, and the fine tier is graded, so a straight line misplaces the code by up to a picosecond of period.
- Under tracking gains the kick returns only 0.2 to 0.4 fine-fine unit a cycle and the integral 0.6 unit in ten cycles, so no frequency step can both stand above the deck's residual drift and come back within the run.

## Fix

- The start count comes from the deck itself: two short runs alike, four units either side of the start count, give the local unit, and the open run at the lower count gives the period under the closed run's own conditions.
- The run starts at the second acquisition stage (`ovr_stage` 2, kick of 16 units for two q4 cycles) with the integral 3 units off the settled count toward the middle of the window.
- `locked` needs the phase error inside 2(θp + N(|Δn| + 1)u) at every edge and at least two sign changes, counted with 2 ps of hysteresis. The judgement is `strobe-meas lock closed`, with unit tests on drift with noise, a loop with no correction, a kick of the wrong sign, converging and diverging sequences, each in both signs.

## Runs

`signoff sim signoff/pll.toml loop --corner tt`, outside CI, first dco: phase errors 10.9, −10.7, −29.6, −21.7, −7.7, −1.5, 18.1, 46.9, 28.5, 7.4, −7.7 and −26.9 ps, three sign changes, swing 46.9 ps against a bound of 79.8 ps, locked = 1.
