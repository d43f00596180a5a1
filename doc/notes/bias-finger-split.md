# Output common mode 9 to 18 mV high with the first drawn bias generator

## Failure
The first drawing of the bias generator passed DRC and LVS. With its extracted netlist, and the extracted OTA, a whole `signoff run` missed two rows. The output common mode ended each hold 28.4 mV above vcm at ss_cold against the 20 mV of cm_end, and the startup bench, which waits for the common mode to stay within 10 mV of vcm, read 2.25 us at tt against 2 us. On the schematic the same points had ended within 10 mV.

## Cause
LVS merges parallel devices, so the drawing could use other fingers than the schematic and still match. The mirror devices Mb0 to Mb5 were drawn as 1 um fingers where the schematic has one 2 um finger each, Mb4 as four 1 um fingers, and Ml and Mr as 2 um fingers. The narrow-width shift of the threshold then moved every current that does not come from an equal finger, so at tt iref rose from 3.60 to 3.78 uA and vcmi from 328 to 372 mV. An operating-point deck of the bias generator alone showed both, and the schematic with the drawn finger counts gave the same figures as the extraction to the last digit. With the drawn mirror fingers on the schematic, cm_end at ss_cold went from 10.2 to 19.1 mV. Restoring vcmi alone, with a longer Rr, did not bring it back, which leaves the rise of iref (the trim DAC's reference) and of vbl. The two were not run apart.

## Fix
Every device of the bias generator is now drawn with the schematic's finger width, one finger where the schematic has one. The extracted operating point equals the schematic's at tt and ss_cold to within 0.3 mV (vbcm, where the generator draws Mn2's 1.375 um fingers as 1.38 um). In the OTA, Mnd, Mkp and Mkn are drawn as two 6 um fingers to fit the 6 um row of the clamps, so the schematic now gives them ng=2. On the schematic that moved cm_end at ss_cold by 1.1 mV.

Every run above was made on a drawing before commit 8f6e30a that was never committed. The CI run of that commit, named in the README, gives the figures of the design as it stands.
