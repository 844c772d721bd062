# bbpd: capture latch shut before the arbiter settled

## Symptom

The arbiter alone flipped at +0.8 ps at tt, but early flipped at +2.6 ps.

## Cause

The capture latch shut six fast inverter delays after the rising ref edge, about 150 ps at tt by the inverter delay table. With fb and ref 1 to 3 ps apart the arbiter was still undecided at that moment, so the latch took an intermediate level and settled by its own threshold.

## Fix

Three delay-line stages run at L = 0.26 um, which shuts the latch about 390 ps after the edge. The flip came to +1.0 ps at tt, +1.5 ps at ss and +0.8 ps at ff.

## Run that showed it

The same bisection in scratch decks outside the tree. At tt it read both the arbiter nodes (reffirst, fbfirst) 0.9 ns after the edge and the latch output, and after the fix it read the latch output at each corner. The bbpd bench now prints the remaining undecided window as aperture_ps.
