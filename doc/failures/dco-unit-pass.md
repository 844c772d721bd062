# dco: fine-fine unit that slowed the ring

## Symptom

In the first prototype each fine-fine unit was a small inverter whose output reached the core node through an nmos pass device gated by the ffine line. At band 15 with fine 0, enabling all 64 units made the period 24 ps longer (1604 to 1628 ps), the wrong direction. At fine 63 the same units made it 200 ps shorter, so the step also depended strongly on the fine code.

## Cause

The unit's own inverter is weak and lags the core stage, so the pass device connects a late node, together with its channel capacitance, to the core node. With no keepers engaged the added load outweighed the added drive.

## Fix

A unit is now the pull-down half of a tri-state inverter with the enable device at the rail: the input device sits at the core node and the long enable device at vss. A disabled unit leaves only a drain junction on the node, and an enabled one can only add pull-down current. All 64 units then shortened the period at every fine code. The specification asks for tri-state drivers, so the unit later gained its pull-up half (see dco-unit-gate-load).

## Run that showed it

Throw-away point runs at tt (band 15, fine 0 and 63, ffine 0 and 64) on the prototype, outside the repository.
