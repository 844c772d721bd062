# model bench: a moved sweep faster than the pace code

The model bench at ff moved seven of its eight sweeps in a second points run, because the probe had placed them 4 to 14 fine codes from their targets. The moved sweep of N = 21 (band 11, fine 40 to 42) was faster than the pace code (band 11, fine 46), so the second run took a step of 36.3 ps against 37.0 ps. It read the repeated pace code at 1925.2 ps, where the first run had read 1929.9 ps, and the table joined sweeps of both runs. The moved sweep of N = 16 still missed its target.

- **Cause.** benches/dco.py sets the step of a points run from its fastest code. Repeating the pace code holds the step only while no new code is faster.
- **Fix.** Where the bench starts from the operating codes recorded in benches/model_codes.csv, which lie where each target lies, every sweep is measured in one run. That holds at tt and ss. ff is not recorded (failure note "model bench: recorded codes outside the band the loop locks in"), so the bench still probes and moves sweeps there, and a moved sweep can still be faster than the pace code.
- **Run.** `signoff sim signoff/pll.toml model --corner ff` before the recorded codes, its points runs 2 and 3.
