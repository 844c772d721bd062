# dco: a wide coarse step into band 15

## Symptom

With the whole of cell 15 at L 0.13 and twice the width, band 15 ran at 897 ps at tt but the step from band 14 to band 15 grew to 402 ps, against 313 ps between the other bands. The fine span is judged against the largest coarse step, so it fell to 1.32 steps.

## Cause

Band 14 enters at cell 14 and passes the pass inverter of cell 15, while band 15 enters through the entry NAND of cell 15. Making the entry NAND fast shortened band 15 by more than the fast pass inverter shortened band 14.

## Fix

The entry NAND of cell 15 stays at L 0.26 like every other cell, and only its pass and output gates are at L 0.13. Every device of the cell is 1.5 times wider, the entry NAND included. A point run at tt gave 309 ps from band 14 to 15 against 313 ps from band 13 to 14, and band 15 at 986 ps. At 1.5 times width with the entry at L 0.13 the step was 380 ps.

## Runs that showed it

Point runs of `benches/dco.py --points` at tt and ss (bands 13, 14 and 15 at both fine ends), outside the repository.
