# loop: the fine-fine sweep reversed at ff on the redesigned dco

## Symptom

The first loop bench run at ff on the redesigned dco stopped at its own check of the sweep: in band 11 at fine 46 the period read 1929.74 ps at fine-fine 16, 1930.44 ps at 20 and 1929.49 ps at 24. The fine sweep at fine-fine 32 was just as uneven, with steps from 1.9 to 11.6 ps between neighbouring codes.

## Cause

The points command of the dco bench now holds each code for three cycles at 50 steps a cycle. A single point then wanders by up to about 3 ps at ff, more than a step of four fine-fine units (about 1.6 ps there). The bench joined the points one to the next, so the noise became the oscillator's shape. At tt and ss the points of the same runs lie within 0.2 ps (fine-fine) and 0.9 ps (fine) of a smooth curve.

## Fix

Each sweep is now fitted by a least-squares quadratic in the code, and the fit must be monotonic over the sweep. The settling run's table and the bench's fine step, unit, R and kick all come from the fits. The residuals at ff are up to 3.9 ps (fine-fine) and 3.9 ps (fine), so at that corner the behavioural oscillator carries the mean slopes only. The deck's own unit and period, which set the closed run's start, come from runs of 8 to 30 cycles and are not affected.

## Run that showed it

`signoff sim signoff/pll.toml loop --corner ff`, outside CI, on the redesigned dco.
