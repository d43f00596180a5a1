# Overshoot after slewing from the recycled clamp current

## Failure
With the OTA and bias generator extracted, the step bench overshot the target by 30 mV at tt, 45 mV at ss_cold and 53 mV at ff_cold after each 0.8 V step, and the tail after the overshoot decayed with about 1.1 ns, slower than the hold loop's own 0.8 ns. The model, a two-pole loop with a slew limit, cannot show this, so it settled 0.94 ns early at tt and the model bench read 9.98% against the 10% of model_agreement. The schematic overshot by only 4 mV at tt and settled in 6.5 ns against 9.45 ns extracted.

## Cause
While the OTA slews, the folding node on the side that cannot sink its current rises to the clamp Mlp (or Mln) at about 0.69 V, and Mlmp copies the clamp current into dp2, whose diode Mldp and mirror Mlup push it into o1 (design review D2). When slewing ends, dp2 must rise back to vdd before Mlup stops. The only pull-up was a 5 uA bleeder on vbpc, and the drawn dp2 carries about 30 fF of wiring, so dp2 recovered with a time constant near 2 ns. Mlup kept injecting into o1 for that time, which the loop saw as a slow input. Probes on the drawing of ba3f382 at tt showed dn2 at 0.78 V 6 ns into hold and 1.12 V at 10 ns.

Adding 100 fF to each folding node of the schematic raised its overshoot from 4 to 14.5 mV and its settling from 6.5 to 8.6 ns, so the folding nodes' slow return from the clamp also adds to the overshoot. That part follows the folding nodes' wiring, about 110 fF each.

## Attempts
Each was run with `signoff sim signoff/hamsa.toml model` on the drawing of ba3f382 with only the change named.
- Bleeder four times wider (2u/1u): the overshoot at tt fell from 29 to 26 mV and the settling from 9.45 to 9.17 ns.
- Bleeder ten times wider (5u/1u): dn2 recovered within 1 ns, and model_agreement read 5.2% at tt, 3.2% at ss_cold and 2.9% at ff_cold, but at ss_hot the transistors settled in 12.7 ns instead of 9.8 ns. The bleeder then takes most of the small clamp current of the slow, hot corner, so the recycling no longer helps the slewing.
- A model with an injection into its integrator that decays after slewing, or with a class-AB rate law, fitted to the step waveforms of all four corners. No single set of parameters came within 5% at every corner (the best reached 9.6%), so neither was taken further.

## Fix
The bleeder became a reset. Mbkp (Mbkn) is now a 2u/0.5u PMOS whose gate is its own folding node foldp (foldn). At rest the folding node sits near 0.24 V, so the reset is fully on and holds dp2 at vdd. While the folding node is clamped near 0.69 V its gate drive is small, and the clamp mirror still pulls dp2 down and recycles its current into o1. As soon as the folding node leaves the clamp, the reset turns on hard and ends the injection. In the same probes dn2 was back at vdd 7 ns into hold instead of about 12 ns, and model_agreement read 4.1% at tt, 3.5% at ss_hot, 4.1% at ss_cold and 4.8% at ff_cold. The overshoot itself stays near 28 mV at tt, because the folding node's own return is unchanged.

## Still open
With the common-mode sense quad of the output common-mode repair and the symmetric drawing merged, the model bench at each corner (`signoff sim signoff/hamsa.toml model`, commit e19699a) reads 1.9% at tt and 1.8% at ss_hot, but 9.0% at ss_cold and 8.5% at ff_cold. At ss_cold the output overshoots by 46 mV about 7 ns into hold, and the opposite folding node then rises from its rest level of 0.23 V to 0.41 V and takes about 4 ns to return, so the transistors settle in 11.4 ns where the model settles in 10.4 ns. The two-pole model has no state for a folding node away from its rest level, and the three attempts above found no model extension that holds at every corner. The row model_agreement_close therefore stays in signoff/pending with these figures, while the locked 10% is met at every corner.

The CI run named in the README gives the figures of the design as it stands.
