# dco: band 15 below the 690 MHz budget at ss

## Symptom

The first schematic reached 849.6 MHz at tt (band 15, fine 0, ffine 64) but only 598.7 MHz at ss, against the 690 MHz that leaves room for an extraction loss of 20%. At ss the 525 MHz target already fell in band 15, the outermost band.

## Cause

A half period of band 15 passes seven gates. Probing the node crossings in a point run at tt showed two slow places:

- The enable NAND (2 um pmos, 3 um nmos) took 148 ps for the rising n0 edge into the 10/5 um first inverter and the gates of 22 fine-fine units.
- The entry and output NANDs of cell 15 were at L 0.26 and took about 130 ps between them.

## Fix

The NAND is now 4/6 um, and cell 15 is 1.5 times wider with its pass and output gates at L 0.13. The fine-fine units also left n0 (see dco-unit-gate-load). Point runs gave band 15 at 986 ps (1014 MHz) at tt and 1406 ps (711 MHz) at ss. The entry NAND of cell 15 was kept at L 0.26 (see dco-band15-step).

## Runs that showed it

`signoff sim` of the dco bench at tt and ss on the first schematic, and point runs of `benches/dco.py --points` at tt and ss on the variants, outside the repository.
