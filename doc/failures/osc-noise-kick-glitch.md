# osc_noise: a kick against an edge adds crossings

## Symptom

A run of the phase-noise bench at tt stopped in the ISF extraction: a falling crossing of n2 lay 0.91 ns from its free-running place, about half a period.

## Cause

The -7.4 fC kick on n2 landed at its rising crossing. Its 10 ps pulse pulled the node down at about 9.6 mV/ps, as fast as the edge rose, so the voltage stalled at 0.6 V and crossed the level three times within 2 ps. The crossing search took the extra pair as a falling and a rising edge.

## Fix

A crossing now counts only once the node has moved 5% of the level beyond it, and it is placed at the last crossing of the level before that. The kick pulse is 30 ps wide, which holds a kick's own slew to 3.2 mV/ps on every node (its charge scales with the node's capacitance), a third of the edge's slope on n2. The extraction still stops on any crossing more than a quarter period from its place, so a kick that did reverse an edge cannot pass unnoticed.

## Run that showed it

A standalone run of benches/osc_noise.py in the command environment of `signoff sim` at tt, band 13, fine 13, ffine 32.
