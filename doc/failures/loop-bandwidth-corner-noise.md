# loop: a fixed tracking kick missed the bandwidth at tt and ff and lost lock at ss

With each corner's phase-noise estimate on the retrimmed dco, the gains set for each N from the band's unit gave a jitter transfer of 2.75 MHz at tt and 4.29 MHz at ff (N = 14), and at ss no N held lock through the 4,000 untoned cycles of the transfer runs. The ss lock time was 23.41 µs at N = 14.

- **Cause.** With noise the bbpd acts as a gain of √(2/π)/σ, so a kick set for about 3 ps gives a loop gain that follows 3 ps/σ. σ is larger at ss, where the flicker part of the ring's noise is 5.9 dB above tt, and smaller at ff. The unit where the loop settles also differs from the band's mean, so at ff the transfer read 1.04 MHz at N = 15 and 4.29 MHz at N = 14 with nominal kicks of 2.77 and 2.69 ps. At ss the loop gain was too low for the flicker wander. The phase slewed for 50 to 60 decisions at a time, two such runs in a row dropped lock, and the lock window waited for the same wander before lock rose. A sweep of fixed kicks (kp 1 to 6 at m_len 1) showed the transfer and the holding of lock following one curve of the rate of decision changes at all three corners, which no single kick could place at every N and corner.
- **Fix.** The logic steers the tracking kick (kick_gain). It counts decision changes in windows of 64 and moves the kick level by the target (11) less the count, with the fraction dithered onto the kick. At the target alone the slow wander still dropped lock a few times in 640,000 cycles, so a run of 12 equal decisions doubles the kick until it flips. The level never steps below one unit nor below four times the integral's phase step. In the noiseless filter bench the level otherwise fell to a quarter unit and the ramp case lost lock, and with a kick dithered under one unit the logic bench's drift cases saw the carry-ramp dither step the period against the decisions by just over 1.5 ps. The tracking gains now use m_len 1, so that the one-unit floor lies below the kick that the noise asks for. The transfer is now 2.19 / 2.10 / 2.33 MHz (tt / ss / ff) and the lock time 15.21 / 17.77 / 17.29 µs.
- **Cost.** The kick gain holds the rate under the bandwidth tone too, so it raises the loop gain there, and the untoned loop runs at a lower gain than the fixed kick did at N = 21. `rj_ps` at tt rose from 7.48 to 9.38 ps, against the specification's 15 ps and the stretch of 10 ps.
- **Run.** `strobe-model figures` on the table, block figures and phase-noise estimate of each corner's last model bench run, at seed bases 0, 10, 20 and 30, and `strobe-model lock --after 10000` over N = 14 to 21 and 8 seeds for the falls (model/README.md, attempts 7 to 14).
