# loop: the decoupling resonated with the package inside the band

## Symptom

The loop deck feeds the IP through 0.5 Ω and 1 nH of package. With the 105 pF of MIM decoupling alone, the supply impedance seen by the blocks peaks at 19 Ω near 492 MHz, which is inside the oscillator's range at N = 19 to 21. The deck also drew no current for the logic, so the supply carried only the analog blocks' own current.

## Cause

The bare decoupling and the package form a series LC with a characteristic impedance of 3.1 Ω, damped only by the package's 0.5 Ω (Q of about 6).

## Fix

- A second 105 pF of MIM is placed behind 3.1 Ω of rsil (30 µm by 12 µm), about the characteristic impedance, in circuits/pll_top.sp. An AC run of the package and both branches with the PDK's devices at tt gives a peak of 4.8 Ω near 379 MHz and 3.3 Ω at 525 MHz.
- The loop deck draws the logic's estimated current from the IP's own supply. A generic synthesis of pll_ctrl gives 615 flops and about 3,300 gates. At 10 fF a flop for clock pin, clock tree and internal clock nodes, and 10% of the gates switching 4 fF, the ref domain switches about 7 pF at 25 MHz and the q4 domain about 0.64 pF at fdco/4. A kit buffer on `ref` and one on `q4` each charge a MIM capacitor of that size, so the current comes in pulses at the clock edges, as it would from the logic.

## Runs

The AC run above (a short ngspice deck outside the project), and the loop bench at tt, ss and ff (see the README results).
