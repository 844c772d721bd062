# loop: the ff run passed the bench's 90 minutes

## Symptom

`signoff sim signoff/pll.toml loop --corner ff` on the bench with the band-middle search was stopped by signoff after 90 minutes, in the second kick-end run, so none of the bench's rows had a value. The machine carried eight to ten other ngspice processes on its 8 cores at the time (load about 9).

## Cause

At ff the band-middle search guessed fine 47 in band 11, and the target lay below the sweep's fastest code, so the sweep was run a second time from fine 44. The first open pair (fine 43, counts 40 and 48) then put the settled count at 14.6, outside the tracking window, and a second pair followed at fine 44. The three point runs took 455 CPU s and the four open runs 1266 CPU s ahead of the closed run's 2361 CPU s, and the whole bench ran past the limit before the model inputs were done.

## Fix

The sweep and the first open pair start from the band, sweep code and deck shift that an earlier search run recorded (see the Recorded starts section of the loop bench's notes), and the decision trials start from its recorded lead. At ff this leaves one point run and one pair where the recorded start serves. The band-middle search and the second pair still follow where it misses.

## Runs that showed it

`signoff sim signoff/pll.toml loop --corner ff` on the bench of the commit before the recorded starts, next to a run at tt that finished in 3592 CPU s.
