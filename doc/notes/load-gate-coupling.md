# Held value off by 0.2% on the first extracted OTA

## Failure
The first drawing of the OTA passed DRC and LVS, but with its extracted netlist the step bench at tt held the 0.8 V step 1.67 mV high, with settling at 21.8 ns, against 0.53 mV and 6.6 ns on the schematic (both `signoff sim ... step --corner tt`). The error stayed the same from 20 ns to 45 ns into hold, so it was a static gain error, not slow settling. The loop bench read a phase margin of 431.9 degrees at the same point.

## Cause
The metal4 spines of gp and outp ran side by side at the left edge of the cell for about 44 um, and gn and outn did the same on the right. The extraction gave 8.5 fF from each quasi-floating load gate to its own stage-2 output. Because the gate's only other path is the 0.5 pF of Cg, the 0.4 V output swing moves it by about 6 mV. That feeds the output back into the load current, raises the closed-loop gain by about 0.2% and adds a slow doublet to the loop, across which ngspice's continuous phase gained a full turn.

## Fix
The load-gate spines are now the innermost ones on each side, with vss beside them, and no swinging net runs parallel to them. The gate-to-output coupling fell to 0.03 fF. With the same benches at tt the held error is 0.51 mV, the settling 9.6 ns and the phase margin 72.3 degrees. The loop bench now takes the crossover phase in (-360, 0], so a phase that gains a turn can no longer read as a large margin. On the first drawing it then reads 71.0 degrees.

Every run above was made on a drawing before commit 8f6e30a that was never committed. The CI run of that commit, named in the README, gives the figures of the design as it stands.
