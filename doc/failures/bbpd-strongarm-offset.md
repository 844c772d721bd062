# bbpd: StrongARM sampler decided late

## Symptom

The decision flipped with fb lagging ref by between 50 and 200 ps at tt, far outside the ±5 ps that the sign check needs.

## Cause

The first sampler was a StrongARM latch clocked by ref, with fb and its inverse on the input pair. It needed tens of picoseconds to regenerate after the rising clock edge, and an fb edge that arrived in that time still won. The flip is a delay, so it would also move with corner.

## Fix

The sampler became a NAND arbiter between the buffered ref and fb edges, which is symmetric by construction, followed by a capture latch.

## Run that showed it

A scratch tt deck outside the tree drove ref and fb through 2 kOhm with fb at -200, -50, +50 and +200 ps and read the latch after the edge. It read that fb led at -50 ps.
