# Trim bench read before the common mode settled

## Failure
The trim search read the nominal die at 0.309 mV in the second hold of benches/trim_body.sp (tt, 27 C, code 16), against 0.216 mV in steady state. The reading was off by almost half a trim step, and it moved by 0.05 mV when read one period later.

## Cause
The bench started cmfb from a fixed `.ic` at 0.45 V, while its steady level is about 0.52 V. The switched-capacitor CMFB removes only half of a start-up error each period, so in the second hold the output common mode was still 12.4 mV from vcm. The drawn OTA turns common mode into a differential error (design review G3), and that error landed in the offset reading.

## Fix
The trim bench starts cmfb at vbcm through the fixture that the step bench uses (bcmfbstart, active in the first 0.5 ns), so it starts at its steady level at every temperature. The other charge-held nodes either sit on a closed switch at time zero (top plates, CMFB refresh capacitors, load gates) or start at their levels by `.ic`.

The search now ends by rerunning the found code one period longer, and scripts/trim.py prints the change of the offset between the two readings as read_drift_mv. The row trim_read_drift holds it to 0.02 mV for every mismatch sample at tt.

| Run (tt, 27 C, nominal die, code 16) | Second hold | Third hold | Change |
| --- | --- | --- | --- |
| cmfb from `.ic` 0.45 V | 0.309 mV | 0.260 mV | -0.050 mV |
| cmfb from vbcm | 0.215 mV | 0.212 mV | -0.003 mV |

These come from probe decks built on signoff's header and cells of the trim bench (schematic trim DAC of commit 157cd91, OTA and bias generator extracted). With the new start, the nominal die changed by -0.009 mV at 0 C and +0.014 mV at 85 C between the same two readings.
