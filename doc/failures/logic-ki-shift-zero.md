# logic: ki_shift 7 stopped the integral of every stage after acquisition

The integral gain of stages 1 to 4 is (64 >> ki_shift) << (4 − stage) in 1/64 units, so ki_shift = 7 made it 0 at every stage from 1 on, and ki_acq = 0 made the acquisition gain 0. The loop then held the integral where acquisition left it. The model bench's gain rule clamps ki_shift to 4 to 7, so a band with a small fine-fine unit could pick 7.

- **Fix.** pll_core uses ki_shift as at most 6 (1/64 unit a decision in tracking) and ki_acq as at least 1, for the filter and for the kick gain's floor. The register keeps the written value.
- **Run.** `verilator --lint-only -Wall` and the benches of tb/run.sh, which all run at ki_shift 4 to 6. No bench runs at ki_shift 7.
