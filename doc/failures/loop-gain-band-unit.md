# loop: one set of tracking gains could not serve every band

With the reset gains (`kp` 1, `m_len` 2, `ki_shift` 4) the kick is 4·2·u, where u is the fine-fine unit. At tt u is 0.32 to 0.34 ps in bands 12 and 13 (N = 18 to 21) and 0.24 ps in bands 10 and 11 (N = 14 to 17), and the measured segments of one sweep differ by up to 2 times.

- **Cause.** A kick that keeps the bandwidth under 2.5 MHz in bands 12 and 13 (about 2.5 ps) is 1.9 ps in bands 10 and 11, where the loop then ran 15 to 36 ps rms with runs of up to 100 decisions. Every single setting of `kp`, `m_len` and `ki_shift` in the sweep either exceeded 2.5 MHz at N = 18 to 21 or left some N from 14 to 17 unlocked. Gains set from the mean unit of each band still left N = 17 without lock through 4000 cycles, because its code lies in a segment of 0.19 ps a unit.
- **Fix.** The tracking gains are set for each N from the mean fine-fine unit of its band, for a kick of about 3 ps and an integral step of about 0.42 ps of phase a reference cycle, with `ki_shift` not below 4. An even kick product keeps `m_len` at 2. At tt this gives the reset values for N = 18 to 21 and `kp` 3 with `m_len` 1 for N = 14 to 17. A unit taken at the code itself was tried first, but carries move the base to segments of another slope, and N = 17 read 1.3 or 2.5 MHz by the segment it settled in. The segments themselves were a measurement artefact (doc/failures/model-finefine-flat-segment.md).
- **Run.** `strobe-model figures` on the tt table of the clean-clone run of `make check` with its phase-noise estimate, with `--reg` over `kp` 1 to 4, `m_len` 1 to 4 and `ki_shift` 3 to 6, and with `--kick-ps` 2.7 and 3.0.
