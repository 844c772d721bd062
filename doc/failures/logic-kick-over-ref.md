# logic: the longest kick runs over the next ref edge

In the logic bench's kick window cases the loop was restarted in stage 1 at the searched code on the tt table, with `m_acq` and `m_len` at 7 so that the P − 1 limit of the logic sets the kick length. About 80 kicks of each sign occurred and all but one were at most P − 1 `q4` cycles long, but nearly every kick was still on at the ring when the next `ref` edge came (156, 157 and 157 of 160 at N = 14, 15 and 21).

- **Cause.** Two effects add up.
  - The kick starts at the `q4` edge of position 1 and is cleared at the next frame's position 0, which is the first `q4` edge after the next `fb` edge. A kick of P − 1 cycles therefore always covers the first oscillator cycle of the next frame, and with `fb` on `ref` it ends one oscillator cycle plus the `q4` and code delays after the `ref` edge (2.5 ns at N = 15, and by the same sum about 1.7 ns at N = 21).
  - At N = 14 and 21 the kick started one `q4` edge later, at position 2, and ended at position 1 of the next frame, 17 ns and 11 ns after the `ref` edge. The model's prescaler leaves `q4` where it was when `restart` rises. When `restart` finds `q4` high, the first `q4` edge after it is the frame's second, so the logic's position count, which takes the first edge after `restart` as position 0, runs one edge late from then on. At N = 15 `restart` found `q4` low and the kicks started at position 1.
- **Fix.** Both are mended. The model's prescaler now drops `q4` at the first clk edge after `restart` rises and holds it low, as ff2 of the transistor 4/5 stage does, so the first `q4` edge after the release is position 0 again. kick_timer cuts a kick that is still on in the frame's last sub-cycle at that sub-cycle's falling `q4` edge, one clk cycle before the edge that raises `fb`. The kick keeps its start at position 1 and is now at most P − 1 sub-cycles less two clk cycles, 7 clk cycles at N = 14 (9 before) and 14 at N = 21 (16 before). The logic bench finds kick ends at falling `q4` edges as well.
- **Run.** `bash tb/run.sh`, cases kick_window_n14, kick_window_n15 and kick_window_n21 on tests/cases/logic/dco_tt.csv, with the start and end of each kick printed against the `ref` edge in a scratch build of the bench.
- **Run after the fix.** `bash tb/run.sh`: kick_window_n14, _n15 and _n21 pass with 160 kicks each, none over a `ref` edge, the longest 2, 2 and 4 `q4` cycles.
