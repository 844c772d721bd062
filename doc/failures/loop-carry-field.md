# loop: R does not fit its register field at tt on the first dco

## Symptom

At tt the loop bench asked for R = 43 at fine-fine count 41 and 37 at count 45 in band 13, and the register generator refused it, because `r_carry` has 5 bits.

## Cause

The fine step at the 525 MHz code is 8.1 ps (mean of fine 12 to 16, band 13). The fine-fine unit averages 0.22 ps over counts 16 to 48 of the same sweep, and groups of four counts range from 0.15 to 0.32 ps a unit. The ratio is therefore about 37, above the field's 31, and one fine step is larger than the whole tracking window of 32 units.

## Fix

The bench holds R at 31. A smaller R than the true ratio leaves a residue of 6 to 12 units after a carry but never moves the period the wrong way. The residue itself, and a window narrower than one fine step, are the logic's and the dco's to settle (a wider `r_carry`, a window of at least 1.5 fine steps, or the tri-state fine-fine units of the redesigned dco). The closed transistor run starts away from both window edges, so no carry is due at its start.

## Run that showed it

`signoff sim signoff/pll.toml loop --corner tt`, outside CI, on the first dco.
