# dcc: one trim stage stalled at ss

The first duty adjuster was a single trim stage with seven binary legs, sized for a range of 6% at ff and 350 MHz.

- **Cause.** A delay-based trim scales with gate delay, and ss is about 2.2 times slower than ff. At ss and 525 MHz with a 44% input, the weakest pull-down at trim -64 could no longer bring the trim node below 0.64 V within the low phase, so the output stopped toggling. With the range met at ff, the trim node needed edges of 700 ps or more at ss.
- **Fix.** The range is split over two identical stages with a restoring inverter between them, both driven by the same code bits. Each stage needs only half the edge stretch, and every code now toggles at ss and 525 MHz (outp from 12.4% to 72.0% at 50% input).
- **Run.** A prototype deck outside the tree, with the legs lumped into two devices per side, at ss (1.14 V, 125 C) and 525 MHz with 44% and 56% input duty, trim -64, 0 and +63.
