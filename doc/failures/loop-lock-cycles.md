# loop: lock needs more than the plan's 100 reference cycles

## Symptom

The settling run of the loop bench at tt, N = 21, on the tt oscillator's own table (band 13, 8.36 ps a fine code, 0.30 ps a fine-fine unit, R = 28) never raised lock within 130 reference cycles. A 250-cycle run raised it at cycle 157 and held it.

## Cause

The four staged gain steps that replace the single change from acquisition to tracking (second review, case 1) each wait for a settled limit cycle, and lock is then judged over a whole 32-cycle window under tracking gains. The oscillator came out with a fine step 40% larger than the plan's 6 ps, so the acquisition kick of 2 fine codes is larger and its limit cycle takes longer to settle. The plan's budget of 70 cycles of acquisition and 32 of lock detection did not include the staged steps.

## Fix

The settling run now lasts 200 reference cycles, which costs under a minute because it is behavioural. The lock time against the specification's 20 us is a model row and stays pending until the model exists. Setting the acquisition gains from the measured fine step is the next step for the logic.

## Run that showed it

`benches/settle.py` on the table that the loop bench derived from its open transistor run at tt, with 130 and with 250 cycles.
