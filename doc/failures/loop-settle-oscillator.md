# loop: the settling run's oscillator and its own checks

## Symptom

The settling run of the split loop bench closed pll_ctrl around a behavioural oscillator whose period was a straight line through four points of one band (fine 0 and 63 against fine-fine 0 and 64). The transistor tiers are graded: at tt a fine step is 6.4 ps over the first eight codes and 10.4 ps over the last eight, and a fine-fine unit at the 525 MHz code ranges from 0.15 to 0.32 ps between groups of four counts. The run's loop gain could therefore be off by up to 25%, and its carries moved exactly R units. The run also read `held` from the 24 cycles after the lock rose, so a run cut short, or a lock that fell after those 24 cycles, still passed.

## Cause

The table was built from the points the loop bench already had, and the lock scan was written for the first bring-up, when the question was only whether lock rose.

## Fix

- The oscillator points now hold every fine code within 4 of the start code at fine-fine 32, and every fourth fine-fine count from 8 to 56 at the start fine code, all in the band for 525 MHz. The settling run interpolates them, with the fine and fine-fine tiers taken as separable, and shifts them to the period that the whole deck gives at the start code.
- settle.py fails on any ngspice error or time reversal in its own log.
- The lock scan is product code (`strobe-meas lock settle`). It needs every reference cycle of the requested length in the trace, one period apart, and lock high from its rise to the last cycle without a fall, for at least 24 cycles. Its unit tests include a trace cut at cycle 150 of 200, a lock that falls at cycle 180, a lock that falls and returns, and a missed reference edge.
