# model: register frames ahead of N let the search run at the reset N

The model writes its registers at reset release, a frame for each register that differs from reset and N last. Trials of the gains with `--reg` added frames ahead of N.

- **Cause.** The band search starts at the first reference edge with the reset N (21) and is not stopped by the later write of N (doc/failures/logic-rerun-during-search.md). Each extra frame delays N by 0.34 µs. With three frames ahead of N the search at N = 14 ran to its end at N = 21, the FLL then pinned fine at 63 in band 12 and again in band 11, and `cal_fail` rose in every run.
- **Fix.** The model writes N, R and `m_acq` at reset release and the tracking gains 80 reference cycles later, after the frame of N and before the searches end. The gains act only in RUN.
- **Run.** A scratch command around `Loop` at N = 14 on the tt table of the clean-clone run of `make check`, with `ki_shift` 5 written at reset release.
