# Common mode turned into a differential error in hold

## Failure
In hold, the OTA's inputs are the top plates of the sampling capacitors. Their common mode follows the output common mode through Cs (0.84 to 0.87 of it over the corners), and the output common mode moves during every hold while the CMFB settles. In the extracted OTA of commit ba3f382, inn carried 37.0 fF of wiring capacitance and inp 28.7 fF, 20.0 fF against 10.8 fF of it to vdd. A common-mode step at the top plates then needed a differential charge to keep them balanced, and the output moved differentially by about 0.57% of the output common mode. vdd ripple reached the inputs through the same 9.2 fF difference.

## Cause
The drawing placed the devices as mirror images but not the wiring:

- The input quad's gate lanes ran from the array to a riser on one side only, inn's lane was longer because its outermost units sit next to the dummies, and it ran beside the dummies' vdd lane while inp's lane ran beside the devices.
- The quad straps also ran to one side only, and within a row the common-centroid order put xn beside yn twice as often as xp beside yp.
- A device right of the axis whose strips read the same both ways (M6, M23c, M12 and others) had the riser of its outer net at its inner end.
- cs, cr and cn had spines on the left edge only, beside outp and dp2.
- foldp and foldn each cross the whole N2 row, on adjacent tracks, so foldp lay beside dp2 and dn2 and foldn beside ga and gc. The load-gate tracks gp and gn also cross the axis, at different distances from the vdd track.

The sampler added a share of its own. The switch that shorts the top plates had six fingers, so the kit gave its source (topn) four diffusion strips and its drain (topp) three, about 2 fF more on topn. With the OTA wiring repaired, this alone left a conversion of -57 dB.

## Fix
In layout/ota.tcl every quad strap and gate lane now runs to both ends of the array. The lower quad row holds each unit's partner where the upper row holds the unit and uses the mirror net's lane, so the two rows together give each net of a pair the same neighbours. Risers and gate contacts of a device right of the axis sit at its outer end. cs, cr and cn have spines on both edges. In N2, foldn and foldp run between vss tracks, and the gp and gn tracks above P4 run between vdd tracks, with pads the size of one TopVia1. The centroid offsets are still 0.000 um, and `signoff run signoff/ota.toml -j 2` ends SIGNOFF PASS. The top-plate short in the sampler has five fingers of the same total width.

Wiring capacitance of each mirrored pair, from `signoff extract signoff/ota.toml ota` (fF):

| Pair | ba3f382 | After the fix |
| --- | --- | --- |
| inp, inn | 28.69, 37.01 | 37.42, 37.43 |
| outp, outn | 67.39, 60.14 | 67.54, 67.55 |
| o1p, o1n | 58.48, 59.03 | 58.52, 58.52 |
| foldp, foldn | 111.53, 106.90 | 123.28, 122.94 |
| gp, gn | 25.84, 24.78 | 34.21, 34.09 |
| xp, xn | 80.11, 86.95 | 86.97, 86.96 |
| yp, yn | 86.16, 83.22 | 93.38, 93.37 |
| sp, sn | 13.43, 14.66 | 13.44, 13.45 |
| mp, mn | 26.26, 26.26 | 26.26, 26.26 |
| da, dc | 69.13, 68.25 | 79.85, 79.84 |
| ga, gc | 30.96, 30.87 | 31.92, 31.92 |
| dp2, dn2 | 32.80, 30.02 | 30.46, 30.47 |

The rejection bench drives the hold configuration of benches/hold.inc at 1 MHz three times: equal currents into both outputs (the output common mode), then vdd, then phi2h, which the level shifter ties to vddio in hold. A run with the two level shifters in place of the phase sources gave the same vddio figure to five digits at tt. Figures from `signoff sim signoff/hamsa.toml rejection --corner CORNER`, with the OTA and bias generator extracted:

| Corner | Design | Common mode to differential, dB | vdd to differential, dB | vddio to differential, dB |
| --- | --- | --- | --- | --- |
| tt | ba3f382 | -44.8 | -43.0 | -90.3 |
| ss_cold | ba3f382 | -45.8 | -43.8 | -92.3 |
| ss_hot | ba3f382 | -46.0 | -43.9 | -92.8 |
| ff_cold | ba3f382 | -43.8 | -42.1 | -87.9 |
| tt | wiring repaired, six-finger short | -57.2 | -73.2 | -102.9 |
| tt | both repaired | -84.9 | -84.6 | -135.4 |
| ss_cold | both repaired | -85.3 | -87.3 | -135.8 |
| ss_hot | both repaired | -83.1 | -86.4 | -133.5 |
| ff_cold | both repaired | -84.5 | -83.1 | -134.1 |

The rows cm_to_diff, vdd_rejection and vddio_rejection hold these figures to -61, -62 and -70 dB at every corner. Each limit lets a disturbance move the held differential output by less than an eighth of the 10-bit quantizer's step (0.8 V over 1024, so 0.098 mV): 100 mV of output common mode, the most that the cm_peak row allows, and a ripple as large as each supply's specified range (120 mV on vdd, 300 mV on vddio).

The old asymmetry had also moved the held value against the half-step offset of trim code 16, which the hold benches use. Without it the held error rises at some points, while every row stays met. From `signoff sim signoff/hamsa.toml step --corner CORNER`, ba3f382 against this design:

| Point | Held error, mV | Settling, ns | Output common mode at the end of hold, mV |
| --- | --- | --- | --- |
| tt | 0.481, 0.516 | 9.45, 9.44 | 2.66, 2.29 |
| tt, 85 C | 0.544, 0.606 | 9.57, 9.83 | 8.57, 8.25 |
| ff_cold | 0.377, 0.462 | 7.26, 7.02 | 3.74, 3.50 |
| ff, 85 C, vdd 1.08 V, vddio 3.0 V | 0.626, 0.748 | 11.49, 12.87 | 16.59, 16.31 |

At ss_cold and ss_hot this design gives 0.537 and 0.700 mV of held error and 12.2 and 11.2 ns of settling.
