# Checks that failed on the first drawings of the trim DAC

## Failure
The first drawings of layout/trim_dac.tcl failed these checks before the drawing of commit fc97ea3 passed them all.

| Check | What it reported |
| --- | --- |
| LVS (`signoff extract`) | p in two pieces, the array's MP1 and MP2 gates apart from the drain of MN4 |
| DRC, M1.d, M2.d, M3.d | Metal1, Metal2 and Metal3 under the minimum area at 63 places |
| DRC, pSD.j | the inverters' nmos gates 0.29 um from the pSD of their substrate tie, against 0.30 um |
| DRC, NW.e | the well tap rails of the bank ending at the well's edge, against 0.24 um of enclosure |
| trim_dac_m1_wide_violations | four Metal1 spaces of 0.21 um beside lines wider than 0.3 um, against 0.22 um |
| trim_dac_step_error | refused, because 0.0015 mV against a limit of 0.1 mV looked like a figure without its unit |

## Cause
The metal4 spine of p ended at the lowest track of u, 0.6 um short of the lowest track of p. The narrow fingers (bit 0's switches at 0.3 um and the inverters) keep only the generator's small strip metal, a gate riser from a unit to the u track was 0.71 um long, and the via pads under the trim_b risers were 0.3 by 0.4 um. The inverters' substrate tie lay 0.32 um below their nmos diffusion. The tap rails of the bank ran as far as its well. The 0.5 um gate straps of the replica pair lay 0.21 um below the well tap rail of the array's lowest row. Without mismatch the step error is a few microvolts, which signoff takes as a possible missing prefix.

## Fix
The spine runs to its net's own lowest track. Narrow strips get metal beside them on the side away from the gate, every riser is at least 0.75 um long, and the via pads are 0.3 by 0.5 um. The substrate tie moved 0.2 um down and the tap rails end 0.3 um inside the well. The array moved 0.1 um up, which leaves a Metal1 margin of 0.09 um. The bench lists step_error_max_mv under as_printed.

The drawings before commit fc97ea3 were never committed.
