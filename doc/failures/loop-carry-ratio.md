# loop: the fine step is more fine-fine units than r_carry can hold

On the first dco, the model bench's dco points at tt gave a fine step of 8.10 to 8.48 ps and a fine-fine unit of 0.220 to 0.318 ps at the operating codes of N = 14 to 21, so R, the fine step in fine-fine units, was 34.1 to 36.9 everywhere but N = 15 (26.7). The register field `r_carry` has 5 bits, so the model wrote R = 31, and every carry left 3 to 6 units (0.7 to 1.4 ps of period) that the integral must absorb at 1/16 unit a decision under tracking gains, 10 to 30 ps of phase a cycle against a tracking kick of about 1.8 ps.

- **Cause.** The fine-fine span of the first dco (64 units, about 14 ps at 525 MHz) was 1.7 fine steps, under the plan's 2.5, and a fine step was wider than the 32 units of the 16 to 48 window. At ss R reached 47.5, and the code for N = 17 fell between two fine codes, so no run at N = 17 locked.
- **Fix.** Not in the model. The redesigned dco (tri-state keepers and fine-fine units) gives R = 21.8 to 32.3 at tt in the model bench, so only N = 14 to 17 still exceed 31 slightly. A wider `r_carry` field would allow any ratio.
- **Run.** The model bench at tt (`make model CORNER=tt`), while it still started under override 0.3% off frequency: 2 of the 32 lock runs, both at N = 14, did not lock within 1,000 cycles, where the start code lay at fine-fine 16.4, on the edge of the window. From reset through the searches and without oscillator noise, all 32 runs locked on the same table (worst 16.5 µs), so the residue does not stop lock there, but it remains in every carry.
