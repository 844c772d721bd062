# logic: tracking could not hold a period between two fine-fine codes

The first filter sent only the integer part of the integral to ffine, so the ring period moved in whole fine-fine units (0.35 ps).

- **Cause.** At N = 21 a target between two codes leaves up to N·u/2 = 3.7 ps of phase a cycle, more than the tracking kick of 1.4 ps can return. The phase walked until the integral crossed the next whole unit, and in the filter bench at N = 21 the tracking loop ran 20 to 28 decisions one way with the phase swinging ±25 ps.
- **Fix.** The integral fraction drives a first-order sigma-delta in the q4 domain, which enables ffine line 63 for one q4 cycle on each carry. The period then averages to the fraction over a few q4 cycles, and each dither event moves the phase by at most 4·u = 1.4 ps. The same trace now keeps the phase within ±5 ps with runs of 2 to 12.
- **Run.** tb/tb_pll_ctrl.sv, case settle_n21, with a per-cycle trace of the phase and the integral.
