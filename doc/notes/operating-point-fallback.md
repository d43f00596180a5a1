# Operating point through the transient fallback

## Failure
ngspice could not find the operating point of the step and thd benches. Gmin and source stepping failed, and the run went on from ngspice's transient operating point, which leaves the level-shifter latches undefined (design review D6).

## Cause
The benches started with both phases low. Every charge-held node (top plates, bottom plates, the CMFB capacitors and the load gates) then hung on capacitors alone, and the OTA had no DC feedback.

## Fix
The step, thd and trim benches start in the sampling phase at time zero, so every charge-held node but the outputs sits on a closed switch. The operating point then converges by gmin stepping, and no run log of these benches holds "Transient op" in the runs recorded in doc/cpu_time.rst.
