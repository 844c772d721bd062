# dco: fine-fine span at the 350 MHz code at ff

## Symptom

Once the 350 MHz band had its own bench (dco350) with a step that follows the ring's edges, its fine-fine span at ff read 1.884 largest fine steps against the project's 2.5 (`signoff sim signoff/pll.toml dco350 --corner ff`, band 6 at fine 16). The same figure was 2.844 at tt and 3.330 at ss, and the 525 MHz code at ff read 3.775. The specification's own limit of 1.5 holds.

## Cause

At ff the 350 MHz target falls in band 6, where the fine step is still 7.4 ps but the 64 fine-fine units move the period by only 14.0 ps, about 0.22 ps a unit against 0.33 ps in band 11. The units load one stage of the core, so their share of a slow band's longer period is smaller, while the keepers' fine step stays close to that of the fast bands. The earlier bench took the smallest span over both bands, and its noisy 350 MHz sweep hid this behind a step error.

## Fix

Not made yet. The slow bands need more fine-fine span for their fine step, either larger units or a smaller fine step there, and the loop's tracking window must then be checked at ff. The row is listed in signoff/pending.
