# dco: fine-fine units that loaded the ring

## Symptom

The first tri-state units with both halves (input devices 0.3/0.15 um at L 0.4 and 0.8, spread over n1 to n3) slowed band 15 from 956 to 1142 ps at tt when their input length went from 0.4 to 0.8 um, and 64 units still moved the period by 36 to 48 ps, about twice the 22 ps that the fine-fine budget allows.

## Cause

Every unit hangs its input gates on a core node whether it is enabled or not. At 0.45 um of width and L 0.4 the 21 units of one node put about 40 fF on it, close to half of the node's load. A long enable device at the rail did not weaken the unit in proportion either: its channel charge holds the internal node at the rail during the edge, so the unit's input device sets the current. With enables of L 10 the 64 units moved the period by 84 ps.

## Fix

All 64 units now sit on the stage from n1 to n2, whose driver is 22/44 um so that one unit is a small share of its current. The input devices are 0.15/0.26 um, the least width at twice the least length, and the enables are 0.15/0.4 um. In point runs at tt an enable length of 0.6 um gave 19.1 ps over 64 units and 1.2 um gave 12.6 ps, so 0.4 um was chosen for about 24 ps.

## Runs that showed it

Point runs of `benches/dco.py --points` at tt (band 14 and 15, ffine 0 and 64) on each variant, outside the repository.
