# dco: fine-fine span under 1.5 fine steps low on the fine tier

## Symptom

The specification asks for a fine-fine tier of at least 1.5 fine steps at every corner, and the loop uses the tier wherever it settles. The dco bench judged the span only at the code for 525 MHz. Its new span tier reads the span at the code where the loop settles for each N and at fine 4 of the 525 MHz band. On the dco with its units on the stage from n1 to n2 it gave 1.061 fine steps at band 15, fine 4 and 1.472 at the code of N = 20 (band 14, fine 13) at ss (signoff sim of the dco bench at ss), against 1.5. Halving the span run's step moved both ratios by 0.010 and 0.011.

## Cause

The keepers on n1 are driven from n2, and the units drove n2 from n1. A unit sped n2, which released the keepers on n1 sooner, so a unit's step grew with the number of keepers that were on: at band 13, tt the span was 10.8 ps at fine 4 and 39.4 ps at fine 60, while the fine steps either side stayed 7.5 to 9.6 ps (scratch stepped runs of the dco alone, the bench's own deck on a copy of the netlist).

A second, weaker coupling came out of the attempts: a unit's step also follows the slope of its input node, and the keepers slow the edges of n1 and n3. So any stage whose input is a keeper node, or a node driven from one, gives a span that grows with the fine code.

## Attempts

All at band 13, tt (fine 4 and fine 60), and band 15, ss (fine 4 and 47), in the same scratch runs:

| Change | Span, low and high fine code | What else moved |
|---|---|---|
| units from loop to n0, as drawn, pull-down to ground | none | the operating point failed at tt: with en low and loop high the units pulled n0 down against the NAND |
| the same, pull-down through the NAND's enable device | 54.7 and 102.5 ps at tt | the ring 195 ps slower at fine 4: loop drove 128 unit gates at L 0.26 |
| inputs at the least size, enables at L 1 | 43.6 and 61.1 ps at tt | still 108 ps slower |
| units kept from n1 to n2, the keepers on n1 held from their own copy of n2 | 19.4 and 49.2 ps at tt, 21.0 and 50.7 ps at ss | the span still grew 2.5 times, through the slope of n1 |
| units from n3 to n4, the keepers on n3 held from their own copy of n4 | 30.1 and 64.3 ps at tt | the same, through the slope of n3 |
| loop stage, cell 15 three times as wide, n2 driver 30/15 um | 32.2 and 32.3 ps at tt | band 15 at 767 MHz at ss; with the wire of the unit row on n0, its tail and loop, 44.6 and 50.4 ps at ss and unit steps up to 0.95 ps |
| enables at L 3 | 50.8 ps at fine 4, tt | the span grew: the enable's channel charge feeds the edge |
| the NAND's loop pair 4.5/6.75 um, its enable nmos 9 um | 31.9 and 34.0 ps at tt, 36.6 and 41.9 ps at ss | largest unit step 0.787 ps at the ss code for 525 MHz (kept) |
| n2 driver 36/18, 40/20 or 44/22 um | | fine step ratio at ss 1.52 to 1.59 against 1.46 at 30/15 um, dco duty at ss down to 44.2% |
| cell 15 three times as wide (whole dco bench at ss) | | step from band 14 to 15 of 532 against 449 ps, so fine_span 1.286 coarse steps against 1.3 |
| cell 15 at 1.5, its output NAND twice again, entry NAND at L 0.26, 0.13 or 0.18 um | | band 15 at 660 MHz at ss at L 0.26; a step of 520 ps at L 0.13; 460 ps and 708.5 MHz at L 0.18 (kept) |

## Fix

The 64 units sit beside the enable NAND on the stage from loop to n0, where no keeper holds the node or is driven from it and the input edge comes from the coarse line. Their pull-down returns through the NAND's enable device, so with en low they leave n0 at the supply; the dco bench's row `dco_stopped` reads the output's swing after en falls with every unit on, in bands 0 and 15. The unit's inputs are at the least size, because loop drives all 128 gates, and cell 15's output NAND, which drives loop, is twice as wide as the rest of that cell. The n2 driver, which no longer carries the units, is 30/15 um.

## Result

`signoff sim signoff/pll.toml dco --corner C` at each corner on the repaired dco, against the clean-clone run of commit b97aa5a on the dco before:

| Figure | tt | ss | ff | before, tt, ss, ff |
|---|---|---|---|---|
| `finefine_span_settled` (worst code) | 3.343 (band 13, fine 4) | 2.880 (band 13, fine 14) | 4.083 (band 11, fine 4) | 1.061 at ss, band 15, fine 4 (row landed after that run) |
| `finefine_span_steps`, 525 MHz code | 3.419 | 3.297 | 3.906 | 2.757, 3.025, 3.833 |
| `finefine_step_ps` | 0.676 | 0.784 | 0.596 | 0.484, 0.665, 0.540 |
| `finefine_step_spread` | 1.236 | 1.212 | 1.271 | 1.160, 1.630, 1.231 |
| `fine_step_ratio` | 1.548 | 1.413 | 1.548 | 1.332, 1.323, 1.354 |
| `fine_span_steps` | 1.675 | 1.489 | 1.747 | 1.653, 1.502, 1.702 |
| highest frequency, MHz | 1005.9 | 707.9 | 1382.2 | 1023.7, 718.5, 1408.7 |
| smallest band overlap, MHz | 7.36 | 4.01 | 11.18 | 7.05, 3.95, 10.47 |
| dco duty over the fine tier, % | 47.03 to 47.54 | 46.10 to 46.76 | 46.65 to 46.86 | 46.88 to 47.21, 45.07 to 45.13, 46.38 to 46.64 |
| largest duty change a fine code, % | 0.047 | 0.043 | 0.032 | 0.047, 0.037, 0.036 |
| `stopped_swing_pct` | 0.0058 | 0.0062 | 0.0043 | (row new) |

Every dco row holds at every corner. The fine steps now alternate more between the keepers on n1 and those on n3 (about 9.4 against 7.0 ps at tt), because n1 no longer carries the unit inputs and n2's driver is smaller, so the fine step ratio moved toward its 1.6. The fine-fine unit is graded within a sweep, from 0.78 to 0.55 ps at the ss code for 525 MHz, as n0's edge speeds up with the units that are on.
