# Clock bench: every trial starts the clock path from rest

## Symptom

We tried to shorten the clock bench's trials from three reference cycles to one, starting each trial from the filter voltages that the code was expected to settle to. In a scratch run of the first sample at ss (code 28, filter started from the end of a 200 ns run at the same code), cp - cn rose from -1.4 mV at the start to +4.2 mV at 20 to 40 ns and was still -0.2 mV at 120 ns, where the 200 ns run ended near -1.3 mV. A decision at the first reference edge would have been about 0.8 code off at 6.6 mV a code, so the trials were not shortened.

## Cause

Each trial restarts the transient from the operating point. For the first 1.5 ns outp sits high and outn low, until the first input edge has passed the dcc, and this charges the first filter section by tens of mV (fp1 - fn1 was +45 mV at 1 ns). The first section lies ahead of the chopper, so the disturbance acts like signal and the chop midpoint does not cancel it. Starting the input at half supply cut it by only a third, because the pair's cross-coupled inverters still settle to full levels at the operating point.

The same disturbance is present in the three-cycle trials that the bench uses, where about 1 mV is left at the third decision. The bench's trim may therefore differ from the one that the running logic finds by about 0.2 code at ss.

## Fix

The search now runs as one transient that stops at the end of each trial, alters the code and chop sources and resumes, as the running loop never restarts the clock. Only the first trial of a search starts from the operating point. Each trial still holds three reference cycles, because a code step needs them (doc/failures/clock-trial-cycles.md).
