# Common-mode start-up residue in the step bench

## Failure
The step bench reported an output common-mode error of up to 63 mV at the end of hold at ff_cold, although the common mode settled to within 1 mV of its final value in a 1 us run of the same input.

## Cause
The bench started cmfb from a fixed `.ic` at vdd - 0.55 V, about 0.27 V from its steady level at ff_cold. The switched-capacitor CMFB corrects its sense capacitors' charge by the ratio of the refresh capacitor to the whole, a third of the error each period with a 50 fF refresh cap against the 100 fF sense cap. Three periods later, when the bench measures, a tenth of the start-up error was still on cmfb and so on the output common mode.

## Fix
- The step bench holds cmfb at vbcm, its level with the outputs at vcm, through a fixture that acts only in the first 0.5 ns.
- The refresh capacitors are now equal to the sense capacitors, so half of any start-up error is left after each period. The common-mode loop keeps 92 to 94 degrees of margin in `signoff sim signoff/hamsa.toml cm_loop` at the four corners.
