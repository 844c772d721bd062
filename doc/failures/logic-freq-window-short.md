# logic: the first frequency window after restart was 63 cycles long

The first CK count after the hand-over read 166 at N = 21, 157 at N = 20 and 149 at N = 19, against 8N = 168, 160 and 152, so at N = 20 and 19 it was 3 counts low and `freq_ok` stayed low until the second count. Lock then waited one more 64-cycle window.

- **Cause.** freq_monitor restarted its window counter at 1 on the `restart` edge, while a normal window counts from 0 after the edge that ends the last one. The window opened by `restart` was therefore 63 reference cycles long, and its count was 63/64 of 8N, which is 2.6 counts low at N = 21 and 2.5 at N = 20, against a tolerance of 2.
- **Fix.** The window counter restarts at 0, so every window is 64 cycles.
- **Run.** The filter bench of `bash tb/run.sh` with a scratch monitor of the held count showed the short counts above. After the fix (together with the `q4` count of logic-wrong-modulus-lock.md) the full-start cases of the filter bench locked 338 to 367 cycles from reset release, against 346 to 412 before.
