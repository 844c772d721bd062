# Carries back and forth at a count near the window's edge

- **Seen.** The model bench at ss on today's dco (model bench runs of this round) did not lock two of four starts at N = 16 within 1,000 reference cycles, and one start at N = 15 took 714 cycles (28.5 us). The old logic on the same table also missed N = 16, so the repairs of the logic did not bring it. In the traces the loop carried between fine 34 and 35 (N = 15) and between 18 and 19 (N = 16) every few decisions, with phase errors of several hundred ps, and never reached tracking.
- **Cause.** At ss the fine step of band 13 is R = 30.5 fine-fine units, nearly the width of the tracking window (16 to 48). The carry edges are moved out from the window's centre by (R + 3)/2, so a count carried across lands only about 1.5 units inside the other edge. The settled counts there are 16.6 (N = 15) and 48.6 (N = 16), within 2 units of an edge, and the integral's own swing crossed the edge again after each carry.
- **Fix.** 6 units of hysteresis in place of 3 (rtl/bb_filter.sv). On the same tables, with four starts at every N, the worst lock time became 16.69 us at tt, 18.13 us at ss and 16.97 us at ff, against 16.53, 40.09 and 16.97 us with 3 units (at ss the old logic gave 43.11 us with one start unlocked). The edges move only where R + 6 exceeds the window, so bands with a smaller R are unchanged. The logic bench gave the same failures and figures with either hysteresis.
