# clock bench: KLU and the noise node of the PHY tree's devices

## Symptom

With `.options klu` in the clock deck, `signoff sim signoff/pll.toml clock --corner tt --samples 2 -j 1` failed both samples. The first Newton solve of every operating point warned of a singular matrix at n.xtree_dqs.xleaf.xp1.nsg13_lv_pmos#NOI (once at n.xtree_ck.xr3.nr1#i2), and the bench stops on any singular-matrix warning.

## Cause

The PSP noise node has no conductance at DC. Sparse 1.3 pivots past it, while KLU reports the zero pivot on the direct solve and then recovers by gmin stepping. The operating point it ends on is the same, but the warning is in the log.

## Fix

The deck starts each operating point with gmin stepping (`noopiter`), so the direct solve that warns is never made. No shunt is added, because the detector's filter nodes would see its leakage.

## Runs

`signoff sim signoff/pll.toml clock --corner tt --samples 2 -j 1` with `.options klu noopiter`, against samples 1 and 2 of the clean-clone run at tt on Sparse 1.3:

| Sample | Trim code | Quadrature after trim | Time points | Newton iterations | CPU |
|---|---|---|---|---|---|
| 1, Sparse | 28 | 0.6163° | 31,817 | 123,311 | 264.7 s |
| 1, KLU | 28 | 0.6163° | 31,855 | 123,371 | 249.3 s |
| 2, Sparse | 28 | -0.0119° | 31,215 | 121,350 | 266.7 s |
| 2, KLU | 28 | -0.0119° | 31,224 | 121,451 | 218.9 s |

Every other printed figure of both samples matched to its last digit, and so did every figure of samples 1 and 2 at ff (`--corner ff --samples 2 -j 1`), with 35,900 and 35,601 time points against 35,873 and 35,661. The Sparse figures come from a machine carrying 8 jobs and the KLU ones from one carrying about 8, so the CPU saving is read from a scratch run of sample 1's deck side by side on both solvers, 244 s on Sparse against 221 s on KLU, with the same four decisions and cp - cn within 0.3 mV at each.

The prescaler and dcc decks take the same options. `signoff sim signoff/pll.toml prescaler --corner tt` gave the same errors (0, 0, 0) and restart latency (21 cycles) in 204 s against 253 s in the clean-clone run, and the same at ss, and `signoff sim signoff/pll.toml dcc --corner tt` and `--corner ff` gave the same range (11.020% and 8.073% at 350 MHz), decisions and comparator resolution (0.01 and 0.1 mV), with the trim's end duties within 0.0002%.
