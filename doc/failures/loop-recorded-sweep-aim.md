# loop: a recorded sweep moved away from the deck's code

## Symptom

The first run of the loop bench with recorded starts at ff swept band 11 around the recorded fine 44, then moved the sweep once to fine 42. The first open pair came out at fine 43 and counts 9 and 17, far below the tracking window, and the run was stopped in that open run.

## Cause

The sweep's move rule chose the fine code nearest the target on the dco alone (fine 42). At ff the whole deck runs 12.4 ps fast against the dco alone, two fine steps, so the deck needs fine 44. The fit can only pick a code next to its own sweep code, so from fine 42 it could not reach the count that the deck settles at.

## Fix

From a recorded start the move rule aims at the target less the recorded deck shift, the period that the dco alone must run for the deck to reach the target. The sweep then stays at fine 44 at ff and at fine 37 at tt. The band-middle search keeps its old aim, because it has no shift yet.

## Runs that showed it

`signoff sim signoff/pll.toml loop --corner ff` with the first table of recorded starts, stopped by hand after its first open run.
