# osc_noise: edge shifts from the kicks' own breakpoints

## Symptom

The first impulse-sensitivity trial kicked node n1 of the dco (band 14, fine 52, ffine 32, tt) with 2 fC at 24 phases, one kick every two cycles at 100 steps a cycle. Away from the node's own crossings, where the sensitivity should be near zero, the phase shifts still reached -0.45 ps against a largest shift of about 2.5 ps.

## Cause

Each kick is a PWL current pulse, and its corners are breakpoints that force the time step. A kick that lands while another node switches changes the steps on that edge, and the changed integration error moves the edge. We repeated seven of the phases with a charge of zero. These kicks still moved the ring by -0.45 to +0.39 ps, and at the phases away from the crossings of n1 the shifts matched those of the 2 fC kicks to within about 50 fs.

## Fix

Every node at a phase is kicked with +q in one cycle and then with -q in a cycle of its own, while the other nodes at that phase keep +q. Here q is 4% of the charge the node swings (0.5 fC on the mux nodes, up to 7 fC on n2). All cycles of one phase leave the same breakpoint pattern, so the measurement fits the edge shift as a common part plus a slope against each node's charge, and the common part drops out. Each node's own +q and -q also cancel the even-order part of its nonlinearity. A rerun at 2% instead of 4% moved the white and flicker coefficients by 0.04 and 0.03 dB.

## Run that showed it

The n1 trial and its zero-charge twin, outside the repository, in the command environment of `signoff sim` at tt. The 2% rerun was made the same way, on an earlier form of the bench that kicked one node at a time with +q and -q at three grid phases around each crossing.
