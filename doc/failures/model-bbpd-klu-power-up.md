# model bench: the bbpd deck on KLU powers up the other way

We tried KLU in the model bench's bbpd deck at tt. Every figure of the deck moved. `clk_to_early_ps` went from 380.94 to 284.23 ps, and the offset and the aperture each moved by one bisection step (1.0547 to 0.9766 ps and 0.3125 to 0.3906 ps). At ff the same trial gave the default solver's figures to the last digit.

- **Cause.** The latch in the bbpd has two stable operating points with both inputs low, and `early` keeps its power-up level until the first falling ref edge. The default solver finds `early` high at tt, so the end with fb 10 ps late changes it and gives the delay. KLU finds `early` low, so the delay comes from the other end, which measures the other edge of the output. The bisection trials start from the same state, and one decision near the offset changed with it.
- **Fix.** The bbpd deck stays on the default solver. KLU saved no CPU there (32.9 against 32.3 s at tt), because the deck is small and runs 22 short transients. Note also that a first trial with an `option klu` line in the control section left all 22 analyses on the default solver, probably because the deck resets the circuit before each one, so the trial above put `.options klu` in the netlist.
- **Run.** The bench's own bbpd deck, with and without `.options klu`, in the command environment of `signoff sim signoff/pll.toml model` at tt and ff, against the bbpd figures of the probe runs at both corners.
