# dco: fine code that moved the duty

## Symptom

The first keepers switched through one nmos, so a keeper held only the low level of its node. At band 14, tt, the dco duty fell from 47.8% at fine 0 to 44.0% at fine 63, and the dco bench with the duty figures gave a largest change of 0.222% between adjacent fine codes at tt, against the 0.07% that half a trim step allows.

## Cause

A keeper that resists only the rising edge of its node lengthens one half period. Keepers on nodes of either polarity only make the change alternate in sign from code to code.

## Fix

Each keeper is now a tri-state feedback inverter with a switch in both halves and its own enable complement, so it resists the rising and the falling edge. Two L 0.26 pmos in series are much weaker than the nmos pair, so the pull-up is kp times wider. With kp = 2.25 the keepers on n3 still moved the duty by -0.15% a code near fine 63, and those on n1 by +0.08%. The two nodes see different edges, so kp is set per node: 3.3 on n1 and 3.7 on n3. At kp = 3 and 4 every code step in a point run at tt moved the duty by less than 0.045%.

## Runs that showed it

The dco bench at tt on the first schematic (duty column of the fine tier), and point runs of `benches/dco.py --points` at tt around fine codes 0, 31 and 61, outside the repository.
