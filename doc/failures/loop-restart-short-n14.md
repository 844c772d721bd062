# loop: the deck's restart was too short for the prescaler at N = 14

## Symptom

`make loop CORNER=ss N=14` gave `locked` = 0. The settling run started with fb 9551.5 ps ahead of the stepped reference edge instead of within about 1 ns, stayed in the first gain stage for all 200 cycles and never raised lock. The model locks at the same N and corner from reset.

## Cause

The open and closed decks step the sequencer with reference edges 5 ns apart until restart falls, so restart was high for 5 ns. The prescaler needs restart for at least 4 clk cycles, because its 4/5 stage takes up to three cycles to reach the reload state. At N = 14 a ring cycle at ss is 2.86 ns, so only one ring edge fell inside the pulse. The stage was not reloaded, the first frame lost a sub-cycle, and the first fb edge came 11 ring cycles after restart fell instead of 14. At N = 21 (1.91 ns) three edges fell inside the pulse, which was just enough.

The bench passes the open run's latency to the settling run, whose restart lasts a whole reference cycle. With a latency of 11 its first fb edge came three ring cycles early, 9.5 ns ahead of the reference. On the same table and codes the settling run gave:

| Latency, ring cycles | First phase, ps | Lock at cycle | Stage at cycle 200 |
|---|---|---|---|
| 11 | −9551.5 | none | 0 |
| 12 | −6665.9 | none | 4 |
| 13 | −3780.3 | none | 0 |
| 14 | −894.7 | 128 | 4 |
| 15 | 1592.3 | 127 | 4 |
| 16 | 4477.9 | 156 | 4 |

The start was at fault, not the acquisition from an aligned start. Note that the first gain stage pulls in a start with fb more than about 3 ns ahead of the reference poorly at N = 14. From −3780 ps the loop settled into a limit cycle with runs of 7 decisions, each carrying the fine code up and down by one (codes 51 to 53), and never made the three short runs that end the stage. A restart that holds the prescaler places fb after the reference edge (a latency of N to N + 2), and the settling run locked from every such start.

The behavioural prescaler also mishandled a latency above N. It set its position below zero, which reached 0 at the first edge and raised fb at once.

## Fix

- The last fast edge, at which restart falls, now waits five ring cycles at the target (14.3 ns at N = 14, 9.5 ns at N = 21), and never less than the 5 ns before.
- The settling run takes a latency above N as N with the count held for the extra edges, and it fails for a latency outside N to N + 2.
- The band run of the search now spans bands 6 to 15. With 10 to 15 it could not reach the band for N = 14 at ff (band 7).

## Runs that showed it

`signoff sim signoff/pll.toml loop --corner ss` with N = 14 on the bench before the fix, stopped in its closed run. `benches/settle.py` on that run's settling table with latencies of 11 to 16. An open run of the same deck at fine 52 and count 20 with the restart held for 14.3 ns gave a latency of 14 (fb at 77.344 ns, period 2859.69 ps against 2858.70 ps with the short restart).
