# dco: band 15 below the 690 MHz budget at ss

## Symptom

The schematic reaches 849.6 MHz at tt (band 15, fine 0, ffine 64) but only 598.7 MHz at ss, against the 690 MHz that the plan keeps for an extraction loss of 0.8. The specification's 551 MHz is met on the schematic, and at ss the 525 MHz target already falls in band 15, the outermost band.

## Cause

A half period of band 15 passes seven gates. The entry and output NANDs of cell 15 are at L 0.26 and take about 200 ps of the 590 ps at tt, and the keeper inverters and unit inputs put about 90 fF on every loaded core node. Sharing one keeper inverter for each node made band 14 about 10% faster in a point run, but its fine steps fell from 6 to 1.4 ps across the code, so that variant was dropped.

## Fix

None yet. The extracted dco will miss 551 MHz at ss unless band 15 gets faster, so this stays open.

## Run that showed it

`signoff sim` of the dco bench at tt and at ss on the current schematic. The ss run reached the end of its band tier before the 30 minute limit stopped it.
