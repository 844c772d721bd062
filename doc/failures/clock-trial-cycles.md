# Clock bench: two reference cycles a trial are not enough

## Symptom

We made the clock bench's search one continuous transient and first gave each trial two reference cycles. The nominal search at tt (`CLOCK_SEARCH=nominal CLOCK_DUTIES=44`, `--samples 0`) then found flips 31 and 31 instead of 26 and 26. Its second trial, at code 31 straight after code -1, read dec low, although code 31 lies about 5 codes above the balance.

## Cause

The second filter section settles more slowly than its 20 kOhm and 0.75 pF suggest. In scratch runs of the nominal tt deck that held each code for several trials and wrote the filter nodes, cp - cn approached its final value with a time constant of about 45 ns. We did not look into why.

| Step | cp - cn at the 1st, 2nd, 3rd, 4th ref edge after it | Final | Left at the 2nd edge | Left at the 3rd edge |
|---|---|---|---|---|
| code -1 to 31 | -47.3, -1.5, +17.7, +25.8 mV | about +31 mV | 26% | 11% |
| code 25 to 29 | +0.5, +9.4, +13.0, +14.7 mV | about +15.9 mV | 24% | 11% |

A trial that continues from the one before it therefore carries about a quarter of the last code step into its decision after two cycles, and about a tenth after three. duty_trim holds each code for HOLD = 3 cycles before the decision that it uses. The figures that had suggested two cycles (the detector's drift between the second and third edge after a restart) describe the restart, not a code step.

## Fix

Each trial holds its code for three reference cycles in the continuous transient, as duty_trim does. The restart at every trial is still gone, which removes the disturbance of doc/failures/clock-trial-start.md. A trial in the one transient costs about as many time points as a restarted one (7,490 against 7,400 to 7,680 at ff, seed 1).
