# dco: fine-fine span at the 350 MHz code at ff

## Symptom

Once the 350 MHz band had its own bench (dco350) with a step that follows the ring's edges, its fine-fine span at ff read 1.884 largest fine steps against the project's 2.5 (`signoff sim signoff/pll.toml dco350 --corner ff`, band 6 at fine 16). The same figure was 2.844 at tt and 3.330 at ss, and the 525 MHz code at ff read 3.775. The specification's own limit of 1.5 holds.

## Cause

The first reading blamed the slow band, and it was wrong. The span follows the fine code, not the band. The tables of the last round give about 0.43 ps a unit at fine 38 to 47 in bands 10, 11 and 13 at tt and ff, 0.58 to 0.64 ps at fine 47 to 53 at ss, and 0.22 ps at fine 16 in band 6 at ff. A run of the dco alone at ff (`benches/dco.py --points` in a scratch folder, eight codes, 103 CPU s) confirms it:

| Band | Fine | Fine-fine span, 0 to 64 units |
|---|---|---|
| 6 | 16 | 15.4 ps |
| 6 | 48 | 31.6 ps |
| 11 | 16 | 12.9 ps |
| 11 | 47 | 30.8 ps |

The keepers on n1 are driven from n2, so n1, n2 and the enabled keepers form a latch that resists each edge until n2 has switched. The units drive n2 from n1, and a faster n2 also releases the keepers on n1 sooner. The step of one unit therefore grows with the number of keepers that are on. The fine steps do not shrink with the code in the same way, so the span over the largest fine step is smallest at low fine codes. At ff the 350 MHz target falls at fine 16 in band 6, because the band search keeps the band whose middle code lies nearest the target.

## Fix

The units now sit beside the enable NAND, on the stage from loop to n0, where no keeper acts (doc/failures/dco-finefine-span-settled.md). On that dco, signoff sim of the dco350 bench reads 3.438, 2.913 and 3.958 largest fine steps at tt, ss and ff (bands 10, 13 and 7), every row of the band met.
