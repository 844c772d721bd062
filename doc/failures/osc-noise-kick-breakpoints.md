# osc_noise: edge shifts from the kicks' own breakpoints

## Symptom

The first impulse-sensitivity trial kicked node n1 of the dco (band 14, fine 52, ffine 32, tt) with 2 fC at 24 phases, one kick every two cycles at 100 steps a cycle. Away from the node's own crossings, where the sensitivity should be near zero, the phase shifts still reached -0.45 ps against a largest shift of about 2.5 ps.

## Cause

Each kick is a PWL current pulse, and its corners are breakpoints that force the time step. A kick that lands while another node switches changes the steps on that edge, and the changed integration error moves the edge. We repeated seven of the phases with a charge of zero. These kicks still moved the ring by -0.45 to +0.39 ps, and at the phases away from the crossings of n1 the shifts matched those of the 2 fC kicks to within about 50 fs.

## Fix

Every phase is kicked twice, with +8 fC and -8 fC one cycle apart. Both kicks leave the same breakpoint pattern, so the measurement takes the slope of edge shift against charge, and a shift common to both charges drops out. The larger charge also raises the wanted shift to about 10 ps at the peak of the ISF, and the pair cancels the even-order part of any nonlinearity.

## Run that showed it

The n1 trial and its zero-charge twin, outside the repository, in the command environment of `signoff sim` at tt.
