# loop: the fine step is more fine-fine units than r_carry can hold

At tt the model bench's dco points give a fine step of 8.10 to 8.48 ps and a fine-fine unit of 0.220 to 0.318 ps at the operating codes of N = 14 to 21, so R, the fine step in fine-fine units, is 34.1 to 36.9 everywhere but N = 15 (26.7). The register field `r_carry` has 5 bits, so the model writes R = 31, and every carry leaves 3 to 6 units (0.7 to 1.4 ps of period) that the integral must absorb at 1/16 unit a decision under tracking gains, 10 to 30 ps of phase a cycle against a tracking kick of about 1.8 ps.

- **Cause.** The fine-fine span of the present dco (64 units, about 14 ps at 525 MHz) is 1.7 fine steps, under the plan's 2.5, and a fine step is wider than the 32 units of the 16 to 48 window.
- **Fix.** Not in the model. A fine-fine unit of 0.27 ps or more at the same fine step (the dco's tri-state units) brings R to 31 or less, and a wider `r_carry` field would allow the present ratio.
- **Run.** The model bench at tt (`make model CORNER=tt`), while it still started under override 0.3% off frequency: 2 of the 32 lock runs, both at N = 14, did not lock within 1,000 cycles, where the start code lay at fine-fine 16.4, on the edge of the window. From reset through the searches and without oscillator noise, all 32 runs locked on the same table (worst 16.5 µs), so the residue does not stop lock there, but it remains in every carry.
