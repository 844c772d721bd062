# bbpd: retiming clock loaded one arbiter input

## Symptom

With fb lagging ref by up to 11.9 ps, early still read that fb led, at tt.

## Cause

The retiming flop was clocked from refs, the buffered ref that also drives the arbiter. refs therefore carried four pass gates more than fbs, and the ref edge reached the arbiter late.

## Fix

The retiming flop takes its clocks from the delay line (refd1, refdb), which moved the flip to +3.2 ps. The dummy inverter on fbs, which matches the first delay-line inverter on refs, then got 5 fF on its output like refdb, and the flip moved to +2.6 ps.

## Run that showed it

Bisection of the fb delay over ±20 ps with one short cycle a trial, in a scratch tt deck outside the tree.
