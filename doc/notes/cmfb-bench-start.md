# CMFB bench starting off vbcm

## Failure
The first CMFB block bench started every phase low. Its cmfb node, which `.ic` puts at vbcm, began 25.5 mV above it at tt. The second hold read 13.0 mV and the tenth still 0.60 mV, against about 0.52 mV once settled.

## Cause
With every switch open, the refresh capacitors' plates hung on capacitance alone. Gmin and source stepping failed, ngspice went on from its transient operating point, and that point does not honour `.ic` exactly.

## Fix
phi1h is high at time zero, as in the step bench (doc/notes/operating-point-fallback.md), so each refresh plate sits on a closed switch. The operating point converges without the fallback and cmfb starts at vbcm. The first hold still reads 8.7 mV at tt. The phi1h and phi2h edges move the floating refresh plates, and when a hold joins them to cmfb their parasitic charge lifts it about 10 mV above its level in sampling. A start at vbcm in sampling therefore leaves the first hold that much high, and the CMFB halves the excess each period. The bench therefore reads the twelfth hold and prints the eleventh beside it, which agree within 0.02 mV at every corner in `signoff run signoff/cmfb.toml`. The other figures come from runs by hand of the deck that `signoff sim signoff/cmfb.toml cmfb --corner tt` wrote, extended to twenty periods.
