# Loop bench at ss: the closed run reaches stage 3 at its last edges

## Symptom

After the clock path's repair for the quadrature (larger div2 and ckbuf, a half leg in the dcc), `signoff sim signoff/pll.toml loop --corner ss` ran its settling run (lock at cycle 106, held to the end) and its closed transistor run, and then stopped in the judgement: `strobe-meas lock closed` found one acting edge in the last stage, where it needs two. The errors were 25.3, -7.7, -59.5, -10.8, 20.6, 79.4, 116.3, 32.7, -79.7, -168.6, -139.4 and -125.6 ps, with the stage-2 kick (72.3 ps) in frames 2 to 9 and the stage-3 kick (18.1 ps) from frame 10. The clean-clone run before the repair had stepped to stage 3 earlier, swung 108.9 ps against a bound of 245.5 ps and held lock. At tt and ff the same round's runs now hold lock, where that clean-clone run had missed both.

## Cause

Not found. The closed run is 12 reference edges long, and the logic steps from stage 2 when its own decisions allow. The larger clock path draws 1.2 mW more at tt and moved the deck's operating point through the shared supply, and the stage-2 limit cycle then ran longer and wider before the step. Any change of the deck can move single decisions of this run (design review, case 41).

## Fix

None yet. The rows judged by the loop bench at ss are listed in signoff/pending. A longer closed run, or a judgement that waits for the stage step, belongs to the rework of the loop bench.
