# Output common mode over mismatch

## Failure
No bench looked at the output common mode over mismatch. The switched-capacitor CMFB holds cmfb - outcm equal to vbcm - vcm, so every offset between the level that stage 2 needs on o1 and the level that vbcm stands for moves the output common mode almost one for one (10 mV on the reference gates moved it by 9.3 mV in cm_loop at tt). With 2u/0.13u sense and reference pairs (Ms1, Ms2, Mr1, Mr2) and a 5.5u/0.13u vbcm replica, the new cm_error bench measured 0.4 to 31.8 mV of error over its 20 mismatch samples at tt on the design of commit ba3f382, against the 20 mV of cm_end.

## Cause
The error at the operating point was split by a sensitivity sweep at tt on the schematic netlists. Each device's threshold was moved by 1 mV, its length by 2 nm and its width by 1% in turn, and each shift of the output common mode was scaled by that device's one-sigma mismatch from the kit's model files:

| Parameter | NMOS (sg13_lv_nmos) | PMOS (sg13_lv_pmos) |
| --- | --- | --- |
| threshold, per sqrt(W L) | 3.9 mV um | 2.2 mV um |
| current factor, per sqrt(W L) | 0.5% um | 0.33% um |
| length, per device | 2 nm | 2 nm |
| width, per device | 4 nm | 4 nm |

Note that the length draw does not shrink with area, so at 0.13 um it costs a device about 2 mV whatever its width. The groups added in quadrature as follows (rms at tt, in mV):

| Group | Before | After |
| --- | --- | --- |
| sense and reference devices (Ms1, Ms2, Mr1, Mr2, tail Mt1, Mt2) | 7.5 | 1.7 |
| vbcm replica (Mn2, Mc2, Mc, Mb2) | 4.7 | 3.7 |
| recycling mirrors (M24a to M24d) | 4.6 | 2.9 |
| vbl replica and loads (Mb1, Ml, M9, M10) | 3.7 | 2.3 |
| common-mode loop mirrors (Mpd, Mpm, Mpr, Mnd, Mkp, Mkn, Mqp, Mqn) | 2.8 | 1.9 |
| stage 2 (M11, M12) | 1.9 | 1.8 |
| the rest (input quad, followers, trim reference, cascodes) | 2.7 | 1.7 |
| total | 11.5 | 6.3 |

Two mechanisms set the old figure. The sense and reference pairs, at 0.26 um2 each, had 7.6 mV of threshold sigma apiece. The rest is current. A common-mode current error at the folding nodes (the recycling mirrors, the vbl replica, the common-mode mirrors) must be cancelled by an offset between o1 and cmfb, and with grounded-source sense devices at 12.6 mS/mA the loop converted o1 - cmfb into folding-node current at only 0.5 mS. Longer grounded-source devices would not help, because their gates sit at o1 (about 0.54 V), where a longer channel is in strong inversion with half the gm per current.

## Fix
The four devices share a tail (Mt1, Mt2, 55 uA from vbn), so their currents are set by how the tail splits and not by their thresholds. At 18u/0.5u and 6u/0.5u they are in weak inversion at about 20 mS/mA, with 1.3 and 2.2 mV of threshold sigma. The reference side is a third of the sense side and its mirror Mpr:Mq is 1:3, so the folding-node sinks and sources balance with o1 at cmfb at any temperature. A symmetric quad with equal mirrors was tried first. It put the first-stage common-mode loop (cm1_loop, broken at the sink gates) at -1.6 dB, because the outer loop's correction through cmfb then also reaches the sense side through the tail. With the 1:3 split that loop stays 10.6 to 11.0 dB below unity at tt, ss_cold and ff_cold. The four devices sit in row N1 as two mirrored pairs, so Ms1 with Ms2 and Mr1 with Mr2 have a common centroid on the axis, which `make layout` prints as cm_sense.

In the bias generator Mn2 is now 9.6u/0.13u and Mc2 eight copies of Mc (80 uA), which keeps the output common mode centred over the corners while giving the replica 1.7 times the area. Its 0.13 um length is kept so that vbcm tracks M11 over process and temperature, and its length draw (2 mV) is now the largest single term.

The remaining 6.3 mV rms puts three sigma at 19 mV at tt, with about 2 mV of systematic offset there. On commit ab287f6 the 20 samples of cm_error lie between 0.3 and 16.1 mV, and the row cm_error_mismatch holds every one of them to 20 mV, the limit of cm_end. The corners' systematic part stays with cm_end on the step bench, where the end-of-hold error at ff, 85 C, vdd 1.08 V, vddio 3.0 V fell from 16.6 to 8.1 mV. The startup bench therefore now settles at that crossing too (doc/crossings.rst).

The sensitivity sweep was made by hand and is not part of the repository. The mismatch figures come from `signoff sim signoff/hamsa.toml cm_error --corner tt --samples 20` with the OTA and bias generator extracted.
