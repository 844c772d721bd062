# dco: keeper duty step at ss

## Symptom

The keepers were trimmed at tt, where every fine code moved the dco duty by under 0.05%. In the clean-clone run of `make check` the largest duty change a fine code was 0.049% at tt but 0.097% at ss, against 0.07%. We ran nine fine codes (0 to 2, 31 to 33, 61 to 63, ffine 32) in the bands for 350 and 525 MHz at a fixed step of 8 ps. Keepers on n1 lowered the duty and keepers on n3 raised it, at every corner and every code:

| Corner, band | n1 keepers | n3 keepers |
|---|---|---|
| ss, 15 | -0.084 to -0.096% | +0.074 to +0.099% |
| ss, 13 | -0.064 to -0.070% | +0.043 to +0.053% |
| ff, 11 | -0.022 to -0.034% | +0.014 to +0.033% |

The ff figure of 0.107% in the clean-clone run came from the 350 MHz band, whose fine sweep was noisy at the bench's step (see dco-bench-step).

## Cause

The duty change of a code splits the period step into the part that lengthens the high phase and the part that lengthens the low phase. Every keeper put more of its step on the falling edge of its node than on the rising one. At ss, keeper 0 added 4.2 ps to the rising and 8.1 ps to the falling edge of n1. A falling n1 edge lengthens the low phase of `out` and a falling n3 edge lengthens the high phase, so the two nodes moved the duty in opposite directions.

The pull-up pair holds a falling node until the next stage has risen through its pmos, so its share grows at ss (hot, low supply) and shrinks at tt and ff. The balance point is also not an even split. With the dco duty at 0.45 to 0.47, the duty holds when the edge that ends the high phase takes that share of the step.

## Fix

The pull-down pair of each keeper is now kn times wn wide, and kn and kp are set per keeper so that a code moves the duty by about equal and opposite amounts at ss and tt. We tried three profiles before the one kept:

- kn 1.3 with kp narrowed by 15% on n1 and 21% on n3, the same for every keeper. At ss this brought keeper 0 to -0.026% but took keeper 62 to +0.021%, because the last keepers respond about twice as strongly.
- kn falling from 1.34 at the first keeper to 1.14 at the last. At ss every code held within 0.025%, but at tt the last keepers moved the duty by 0.044 to 0.050% and the step of keeper 62 grew to 10.9 ps, which would cut the fine-fine span below 2.5 fine steps.
- the same with a steeper fall-off and the node widths changed. n3 still reached -0.052% at tt.

The kept profile falls from kn 1.37 (n1) and 1.46 (n3) at the first keeper to 1.08 and 1 at the last, with kp narrowed to match. The first keepers are 0.342 um on n1 and 0.336 um on n3, which brings the smaller n3 steps closer to those of n1.

| Corner, band | Largest duty change a code, before | After | Fine steps after (ps) |
|---|---|---|---|
| tt, 13 | 0.049% (clean-clone run) | 0.039% | 7.30 to 9.68 |
| tt, 10 | 0.042% (clean-clone run) | 0.026% | 7.32 to 9.71 |
| ss, 15 | 0.099% | 0.029% | 9.74 to 12.10 |
| ss, 13 | 0.070% | 0.025% | 9.81 to 12.19 |
| ff, 11 | 0.034% | 0.030% | 5.43 to 7.43 |
| ff, 6 | not run | 0.019% | 5.44 to 7.42 |

At tt and ff each keeper now moves the duty the other way from ss, and the largest change is at tt on the last keepers of n3. The dco duty stays within 45.09 to 47.17% over the points run. The fine span fell from 1.54 to 1.51 coarse steps at ss and rose from 1.58 to 1.66 at tt, both against the coarse steps of the clean-clone run.

## Runs that showed it

Points of the dco bench's own deck and load at nine fine codes, at a fixed step of 8 ps, through `signoff sim` of a scratch configuration at each corner, outside the repository. The clean-clone run of `make check` gave the tt figures before the fix.
