# dco: bench cost

## Symptom

The dco bench cost 4281 to 4807 CPU seconds a corner and started six ngspice at once on top of the benches and corners that signoff already runs in parallel, so the loop's whole-deck runs got a third of a core.

## Cause

Each code was held 4.2 cycles and measured with linear crossings, which needed 80 steps a cycle in the fine tier. The tiers were cut into twelve transients to run side by side.

## Fix

The bench runs one transient a tier, one after the other: both ends of every band, then the fine codes of the bands for 350 and 525 MHz, then the fine-fine counts at the fine code nearest each target. A code is held three cycles, the edges of its first quarter cycle are dropped, and the crossings go through a cubic (strobe-meas dco-segments). On the first schematic at tt, with the fine tier at 50 steps a cycle, `signoff sim` of this bench took 2588 CPU seconds from process accounting.

The target of 900 CPU seconds a corner is not met. About 60% of the time is the fine-fine tier at 200 steps a cycle over 130 held codes, and the second design doubles the device count (complements of 127 enable lines and both halves of every keeper and unit), so each time step costs about twice as much.

## Run that showed it

`signoff sim signoff/pll.toml dco --corner tt` on the first schematic, and the tier runs of the second design at tt, outside the repository.
