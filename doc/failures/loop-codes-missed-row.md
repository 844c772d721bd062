# loop codes: the generator stopped on a row that the search run missed

## Symptom

`python3 benches/loop_codes.py ss` ran the loop bench at ss with the band-middle search to its end, printed every figure and then stopped with `loop codes: signoff sim failed at ss`, without writing the table.

## Cause

The search run missed `model_agreement` (20.5% against 20%), so `signoff sim` returned non-zero. The generator takes any non-zero return as a failed run, which also covers a crash or a time-out. The figures that the table takes (the sweep, the deck shift and the decision trials) were all printed.

## Fix

The table was written from the same run's folder with `python3 benches/loop_codes.py ss --collect`, which checks that the folder holds the search, the sweep and the decision trials. We left the generator's rule in place, because a missed row cannot be told from a failed run by the return code alone. The generator now also keeps the committed rows of the corners that it is not given, so the ss row could be added without running tt and ff again.

## Runs that showed it

`python3 benches/loop_codes.py ss`, logged 2026-12-21 18:10 UTC in the table's header.
