# logic: the position-timed kick read its sign in a race with the bbpd retiming

The first kick timed by the prescaler's position read `early` through its synchroniser at position 0, the first `q4` edge of a frame.

- **Cause.** At position 0 the synchroniser shows `early` as it was two `q4` cycles earlier. With `fb` near `ref` that is half a reference period back, exactly when the bbpd retimes its decision on the falling `ref` edge. Which decision the kick took then depended on the phase error, so it was biased with the decision itself. At N = 16 in stage 0 the decisions over 300 cycles were 149 to 151, but the kicks were 183 faster against 117 slower. The integral settled 5.8 units low to balance the kicks, every stage step loaded that wrong value, and stage 3 ran 30 decisions one way, so the override start never locked at N = 16 and took 359 cycles at N = 14.
- **Fix.** The sign is read one edge later, at position 1, where the synchroniser shows `early` a `q4` cycle before the frame, 8 to 12 ns after the retiming at every N. The kick still starts at position 1 and lasts at most P − 1 cycles. The kicks then split 453 to 447 in the same run, and the override start locks at every N.
- **Run.** tb/tb_pll_ctrl.sv, case settle_n16, with the settle_run field at 0 to hold stage 0, counting kick cycles of each sign against the decisions.
