# logic: a write of N during the band search does not stop the search

The model writes its registers through the serial port once reset is released. The sequencer leaves IDLE at the first reference edge with the reset fields (`ovr_en` low), so band_search starts its binary search at once. When the frames with `ovr_en`, `ovr_band` and finally N arrive about 2 µs later, `rerun` returns the sequencer to IDLE, which pulses `move` to `ovr_band`. band_search takes `search` and `move` only in its IDLE phase, so it ignores the move, finishes its own search and raises `done`. The sequencer then leaves OVR_LOAD with the band that the search found and the override fine and fine-fine codes.

- **Cause.** `rerun` resets the sequencer but not band_search, and a command pulse that arrives while band_search is busy is lost.
- **Fix.** Not made here, as the logic is not part of the model. band_search should take `rerun` as an abort (or the sequencer should hold its command until `done`). Until then the model writes an override only after the searches have ended (it waits for lock), and its lock times are taken from reset through the searches.
- **Run.** Scratch program on the linear test table of model/tests/test_loop.cpp (bands 12 to 15), override to band 13, fine 33, fine-fine 36 with `open_cycles` 15 written at reset release: the search visited bands 8, 12, 10 and 11, and OPEN ran at band 11 with fine 33 and fine-fine 36.
