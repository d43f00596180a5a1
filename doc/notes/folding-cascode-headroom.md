# Folding cascodes out of saturation when hot

## Failure
At tt and 85 C the folding cascodes M5 and M6 had 94 mV of vds against a 166 mV vdsat. DC gain fell to 67.4 dB, settling to 21.8 ns and the held error rose to 0.86 mV, so three binding rows missed at a point inside the specified range that no CI corner covered (design review D1). The fast, hot, low-supply crossing (ff, 85 C, vdd 1.08 V) was worse, with 60.1 dB of gain in the first `make crossings` run.

## Cause
The first-stage output o1 sits at the gate-source voltage of the stage-2 NMOS M11, which falls with temperature. The cascode gate vbnc came from a long-channel diode (1u/4u at 10 uA), whose gate-source voltage rises with temperature. An operating-point probe of the landed design moved the folding node from 0.28 V to 0.34 V while o1 fell from 0.455 V to 0.433 V between 27 C and 85 C at tt.

## Fix
- vbnc is now the gate voltage of Mn3, a copy of M11 at its current density, plus 0.1 V across rppd Rnc. Each folding cascode then keeps vds = Vgs(M5) - 0.1 V whatever o1 does, and the folding node stays near 0.23 V.
- M11 and M12 use 0.13 um gates. The short channel's higher threshold lifts o1 by about 80 mV (0.44 V to 0.52 V at 10 uA/um and 27 C in a PSP sweep), which is the room the folding node needed. The vbcm replica Mn2 and the common-mode pairs Ms1, Ms2, Mr1 and Mr2 follow to 0.13 um.
- The recycling mirrors run at 4 uA/um with 0.5 um gates, their input cascodes at M5's density, and the common-mode sinks Mkp and Mkn at 12u/0.5u, so every device on the folding node stays saturated at 0.23 V.
- Mn3 and Mn2 have four fingers each, because a single 0.14 um2 replica had 10 mV of threshold sigma, which cost up to 40 mV of cascode margin over 30 mismatch samples.

In an operating-point probe of the final design (`signoff sim` of the hold configuration with `--schematic`), M5 keeps 146 to 243 mV of vds above vdsat at the four corners and 112 mV at tt and 85 C. At the fast, hot, low-supply crossing it keeps 68 mV, short of the 100 mV aim, although DC gain, settling and the held value meet their rows there. The rows dc_gain_hot, settling_hot and sample_hold_hot (tt at 85 C) and their fast_hot counterparts (ff at 85 C, vdd 1.08 V) keep both cases in the configuration.
