# logic: acquisition kick overlapped the next decision at low N

- **Cause.** The kick starts after the two-flop synchroniser in the q4 domain, about three q4 cycles after the ref edge. At N = 14 a q4 cycle is 11.4 ns, so a kick of four q4 cycles ended about 80 ns after the decision, well into the next one. The effective loop latency grew by almost a cycle, and the settling case at N = 14 locked only at cycle 290.
- **Fix.** m_acq is set to at most P − 1 q4 cycles (2 at N = 14 and 15, 3 at N = 16 to 19, 4 from N = 20). Settling at N = 14 then locks at cycle 177. The register reset value stays 4, for N = 21, and the searches will set it with N.
- **Run.** Filter bench settling cases at N = 14 to 21, in a scratch copy of the bench that took the gains as plusargs.
