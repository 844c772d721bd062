# dco: supply net replaced by a parameter

## Symptom

The first dco deck did not oscillate. Every ring node sat near 0 V, and the operating point showed the enable NAND's pmos with a source at 0.06 V although the supply source read 1.2 V.

## Cause

The dco instance line has 147 nodes, and the bench header defines `.param vdd`. ngspice 45 replaces a node past about the hundredth of an instance line by `{vdd}` when the node is named like a parameter, so the supply port was left floating. Reduced decks with a plain inverter subcircuit showed the limit: a line with `vdd` as its 99th node worked, one with `vdd` as its 100th did not, and the formal name inside the subcircuit did not matter.

## Fix

The dco bench connects the supply through a net called `supply`. Any deck or subcircuit that instantiates the dco (or a parent with a long port list, such as pll_top) must do the same with its own supply net.

## Run that showed it

A throw-away operating point of the first prototype at tt, and the reduced inverter decks, all outside the repository.
