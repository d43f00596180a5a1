# Trimmed offset over temperature

## Failure
A die trimmed once at 27 C did not hold its offset over the temperature range. The trim DAC's step per code, referred to the macro's input, was 0.481 mV at 0 C, 0.513 mV at 27 C and 0.584 mV at 85 C (tt, design review G1, on commit 157cd91), so the correction of a die far from code 16 changed by up to 0.9 mV between the ends of the range. A CI mismatch die at +3.9 mV before trim, held at its 27 C code 8, read +0.379 mV at 0 C and -0.885 mV at 85 C.

## Cause
The unit current was a fixed copy of iref, while the transconductance of the input quad, at its fixed current, falls as the temperature rises. The step in volts is the unit current over that transconductance. A second, smaller part came from iref itself, the bias generator's copy of ibias through the narrow Mb6 (0.63u/1u), which rose from 2.76 uA at 0 C to 2.95 uA at 85 C in the trim bench.

## Fix
The unit current now follows the input stage's gm. In xschem/trim_dac.sch a PMOS pair (MRA, MRB) at the input devices' length (0.4 um), current density (2.5 uA/um) and body connection sees a fixed voltage between its gates, and eight unit devices (MDU) carry the difference of its drain currents, which is gm times that voltage. The two drain currents reach the unit diode through NMOS and PMOS mirrors, so the pair's drains sit at diode levels that do not move with vdd.

| Node or device | Value at tt, 27 C |
| --- | --- |
| iref, from Mb6 | 2.8 uA |
| Gate difference (ga to iref) | 56 mV |
| Pair tail, set by Rt and Rtail | 20 uA |
| Unit current | 0.75 uA |
| Supply current of the DAC | 67 uA, 40 uA more than before |

The values come from the operating point of benches/blocks/trim_dac.sp with iref held at 2.8 uA.

The gate difference is iref through Rdh and Rdp, two thirds rhigh. Because iref and the tail, a multiple of iref set by Rt and Rtail, both rise with temperature, a pure rppd resistor left the step at 0.404, 0.423 and 0.462 mV at 0, 27 and 85 C. The rhigh share, whose resistance falls by 0.23%/K, cancels that rise. The gate level comes from MG, a diode at the same density below Rt, so the pair's tail keeps about 0.2 V at every supply and temperature.

| Step per code, nominal die, tt | 0 C | 27 C | 85 C |
| --- | --- | --- | --- |
| Fixed unit current (circuit of commit 157cd91) | 0.482 mV | 0.515 mV | 0.585 mV |
| Replica pair, rppd gate resistor | 0.404 mV | 0.423 mV | 0.462 mV |
| Replica pair, two thirds rhigh | 0.500 mV | 0.501 mV | 0.499 mV |

Each step is the held offset at code 31 less that at code 0, over 31, from probe decks on the trim bench's header and cells with the OTA and bias generator extracted. The block bench (benches/blocks/trim_dac.sp, iref held at 2.8 uA) shows the step current falling as the input's gm does, 1.628, 1.494 and 1.258 uA at 0, 27 and 85 C.

The trim bench (scripts/trim.py) now holds the code found at 27 C at 0 C and at 85 C on the same die, and the rows offset_trimmed_cold and offset_trimmed_hot hold both to 0.5 mV for each of CI's 20 mismatch samples. In `signoff sim signoff/hamsa.toml trim --corner tt --samples 20 -j 2` on commit db85892 every sample met both rows.

| 20 samples, tt | Least | Greatest |
| --- | --- | --- |
| Offset at 27 C after the search, magnitude | 0.002 mV | 0.264 mV |
| Offset at 0 C, same code | -0.241 mV | 0.255 mV |
| Offset at 85 C, same code | -0.332 mV | 0.344 mV |

The die of the failure (sample 1, +3.83 mV before trim) now ends at code 7 and holds -0.021, +0.137 and -0.332 mV at 27, 0 and 85 C. The die at -3.58 mV (sample 8, code 23) holds 0.178, 0.141 and 0.241 mV, against 0.087, -0.168 and 0.644 mV with the fixed unit current. One sample of the trim bench now takes 195 s of CPU time, against about 118 s before, for the rerun one period longer and the two sessions at 0 and 85 C.

## What remains
A die's own offset also moves with temperature, apart from the DAC, and the DAC cannot follow that part. Sample 1 read 3.94, 3.83 and 3.56 mV at code 16 at 0, 27 and 85 C, while its step moved by only 1% between 27 and 85 C, so most of its -0.332 mV at 85 C is its own drift.

The step also varies from die to die by about 5% from the reference's own mismatch (ten seeds of the block bench with the mismatch models gave 1.39 to 1.61 uA against 1.49 uA) and by more through iref, since Mb6 is 0.63 um2.

The step now depends on the supply, which the fixed unit current did not. On the nominal die at 27 C it is 0.472, 0.501 and 0.527 mV at vdd 1.08, 1.2 and 1.32 V, against 0.513, 0.515 and 0.516 mV before (probe decks on the trim bench's cells, vdd changed in the header). About half of it is the replica pair, whose source follows vdd while its drains sit at fixed diode levels, so its vsd changes by the supply's change. The rest is iref, whose sink Mb6 sees the string's bottom node, which follows vdd too. A die trimmed at 1.2 V and run at 1.08 V therefore moves by about 6% of its correction, up to 0.46 mV at the end of the range. Holding the pair's drains at the folding-node level through cascodes, and the string's bottom node at a fixed level, would remove both parts; neither has been tried yet.
