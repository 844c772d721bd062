# dco: fine steps that grew fivefold across the code

## Symptom

In the first full dco run at tt, all 63 keepers were the same size (0.2 um inverter, 0.4 um switch). At band 14 the fine step grew from 5.6 ps at code 0 to 34.6 ps at code 60, so finefine_span_steps came out at 0.60 against the 1.5 the specification asks for. The keepers on n1, whose driver was then a 3/6 um inverter, grew sixfold, and those on n2 and n3 about 2.5 times.

## Cause

A keeper holds its node against the driving core stage. Each keeper that is already on takes drive away from that stage, so the next keeper slows the edge more than the one before. Identical keepers therefore give steps that grow with the code, and a weak driver makes it worse.

## Fix

The first inverter is now 5/10 um like the other loaded stages, and the keepers come in four sizes, widest first: 0.4, 0.3, 0.22 and 0.17 um inverters on each node, in groups of 6, 5, 5 and 5. A 19-code point run at band 14 (tt, 100 steps a cycle) then gave steps from 5.7 to 12.1 ps and a span of 537 ps. The full bench at tt then gave fine steps of 5.2 to 12.1 ps at both bands and finefine_span_steps = 1.63.

The graded keepers still left 5.2 to 12.1 ps at tt and 2.2 to 10.2 ps at ff, a ratio of 2.2 to 4.6 against the 1.6 that the loop's carry handling allows. With the tri-state keepers (see dco-keeper-duty) the four groups were replaced by a geometric taper: the k-th keeper of a node is 0.96^k as strong as the first, and a keeper that would be narrower than 0.15 um gets a longer channel instead. A taper of 1/(1 + 0.045 k)^2 that stopped at 0.15 um gave small steps in the middle of the code and large ones at the end (4.5 to 7.9 ps). With the geometric taper on n1 and n3, point runs at tt gave steps of 7.6 to 10.4 ps, and 0.88 times narrower keepers on n3 even out the two nodes.

## Runs that showed it

`signoff sim` of the dco bench at tt on the first design (fine tier rows of dco_table.csv), and the point runs of the graded variants, both outside the repository.
