# loop: the fine step is more fine-fine units than r_carry can hold

At tt the model bench's dco points give a fine step of 8.07 to 8.41 ps and a fine-fine unit of 0.213 to 0.236 ps at the operating codes of N = 14, 16 to 21, so R, the fine step in fine-fine units, is 35.4 to 37.9. The register field `r_carry` has 5 bits, so the model sets R = 31, and every carry leaves 4 to 7 units (0.9 to 1.6 ps of period) that the integral must absorb at 1/16 unit a decision under tracking gains. At N = 14 this is 13 to 22 ps of phase a cycle against a tracking kick of about 1.8 ps, so the loop runs off after a carry.

- **Cause.** The fine-fine span of the present dco (64 units, about 14 ps at 525 MHz) is 1.7 fine steps, under the plan's 2.5. The start code for N = 14, 16 and 19 also sits near the edge of the 16 to 48 window (fine-fine 15.8 to 16.7), because a fine step is wider than the 32 units of the window, so carries come early.
- **Fix.** Not in the model. A fine-fine unit of 0.27 ps or more at the same fine step (the dco's tri-state units) brings R to 31 or less, and a wider `r_carry` field would allow the present ratio. The lock-time row stays failed until one of them lands.
- **Run.** `strobe-model figures` on the table and block figures that benches/model.py measured at tt (48 points, then the prescaler and bbpd decks), without oscillator noise: 6 of 32 lock runs did not lock within 1,000 cycles (all four at N = 14 and two at N = 19), and the worst lock time of the others was 9.5 µs (N = 17).
