# HAMSA

HAMSA is a 20 MS/s fully differential flip-around sample-and-hold hard macro on IHP SG13G2, the front end
of a column-readout ADC. Each side samples its input on a 1 pF cap_cmim with bottom-plate sampling, and in
hold the capacitor is flipped around a two-stage OTA, so the gain is one. The OTA's first stage is a class-AB
recycling folded cascode whose PMOS loads are driven, through quasi-floating gates, by the flipped voltage
followers that bias the input quad. A Miller-compensated common-source stage follows. The folding cascodes
are biased from a copy of the stage-2 gate level, so they stay saturated from 0 to 85 C, and while the OTA
slews, the current that a folding node cannot sink is clamped and mirrored into the first-stage output, so
both outputs are driven. The core runs from
1.08 to 1.32 V on sg13_lv devices; the switches that carry signal are sg13_hv NMOS driven from the 3.0 to
3.6 V I/O rail through level shifters.

```
 phi1, phi2 --> kit buffers --> level_shifter --> phi1h, phi2h (vddio)
 phi1a ------> kit buffer ---------------------> phi1a_b (vdd)

 vinp --[hv phi1h]--+-- Cs 1 pF --+-- topp --> +-------+       +--------+
                    |             |            | FVF   |--o1-->| Miller |--+--> voutp (1 pF)
                    |   [lv phi1a_b] vcmi      | RFC   |       | CS     |  |
                    +--[hv phi2h]-- voutp      | stage |--o1-->| stage  |--+--> voutn (1 pF)
 vinn -- mirror image on the n side -- topn --> +-------+       +--------+  |
                                                  ^ foldp/foldn    ^ vbp2   |
                       trim0..4 --> trim_dac -----+                |        |
                       ibias ----> bias --> vb*, vcmi, vbcm -------+        |
                       cmfb (switched capacitor) <--------------------------+
```

## Pins

| Pin | Domain | Use |
| --- | --- | --- |
| vinp, vinn | analog | input, common mode 0.6 V, full scale 0.8 Vpp differential |
| voutp, voutn | analog | held output, common mode vcm, 1 pF load a side |
| vcm | analog | common-mode reference, 0.6 V |
| ibias | analog | 10 uA into the bias generator |
| phi1, phi1a, phi2 | vdd CMOS | sampling phase, advanced sampling phase, hold phase |
| trim0 to trim4 | vdd CMOS | offset trim code, static; a higher code raises voutp - voutn |
| vdd, vddio, vss | supply | 1.2 V core, 3.3 V level-shifter rail, ground |

## Results

The table is signoff's spec/table.md from `bash .ci/run` on a clean clone of this repository (2026-12-25, commit aca3857), at the four corners tt, ss_hot, ss_cold and ff_cold. Every figure is from the schematic netlists, since no block is drawn yet. The noise row and the model row are open and listed in signoff/pending; the offset before trim is a stretch row.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA DC gain, differential, open loop | at least 70 | 73.978 | dB | ss_hot | 73.978 | 79.543 | met on the schematic |
| Phase margin of the hold configuration, 1 pF a side | at least 55 | 61.783 | deg | ff_cold | 61.783 | 68.776 | met on the schematic |
| 0.8 V differential step to 0.1% of its ideal value, from the start of hold | at most 20 | 17.976 | ns | ss_cold | 12.056 | 17.976 | met on the schematic |
| Held value against the sampled input at the end of hold, typical | at most 0.8 | 0.5537 | mV | tt | 0.5537 | 0.5537 | met on the schematic |
| Held value against the sampled input at the end of hold | at most 0.8 | 0.5593 | mV | ff_cold | 0.3488 | 0.5593 | met on the schematic |
| 0.8 V differential step to 0.1%, slow and cold with vdd 1.08 V and vddio 3.6 V | at most 20 | 17.829 | ns | ss_cold vddio=3.6 | 17.829 | 17.829 | met on the schematic |
| Held value against the sampled input, slow and cold with vdd 1.08 V and vddio 3.6 V | at most 0.8 | 0.2224 | mV | ss_cold vddio=3.6 | 0.2224 | 0.2224 | met on the schematic |
| Input offset after the trim search, every mismatch sample, typical | at most 0.5 | 0.26424 | mV | tt sample 17 | 0.0054457 | 0.26424 | met on the schematic |
| Input offset before trim, mean plus and minus three sigma, typical | at least -4, at most 4 | -6.72 | mV | tt, 3sigma of 20 samples | -6.72 | 6.1516 | missed on the schematic (stretch) |
| THD of the held samples, 0.8 Vpp differential sine near 1 MHz, coherent | at most -60 | -104.65 | dBc | ss_hot | -111.8 | -104.65 | met on the schematic |
| Sampled noise in hold, rms differential, at 85 C: OTA part from .noise plus kT/C | at most 200 | 367.17 | uV | ff_cold temp=85 | 352.5 | 367.17 | missed on the schematic |
| Power from both rails while sampling the THD sine at 20 MS/s | at most 3.5 | 2.408 | mW | tt | 2.408 | 2.408 | met on the schematic |
| Model's settling time to 0.1% against the transistors', same corner | at most 10 |  | % |  |  |  | not measured |
| Phase margin of the common-mode loop in hold | at least 45 | 95.978 | deg | ss_hot | 95.978 | 96.619 | met on the schematic |
| From the end of the supply ramp until the output common mode stays within 10 mV of vcm | at most 2 | 0.2479 | us | ss_cold | 0.0979 | 0.2479 | met on the schematic |

## Use

`make` netlists the xschem leaves into build/ and runs the main job, the step bench at the typical corner.
`make test` runs the project's own tests (tests/) and then `signoff run` on every configuration in signoff/.
`bash .ci/run` installs what the tests need and calls `make test`.

Two longer runs stay outside CI and record their figures, failures too. `make crossings` runs the step,
loop and AC benches and every block bench at the crossings of the specified ranges and writes
doc/crossings.rst. `make mismatch` runs the trim bench over 50 mismatch samples with a seed other than CI's
and writes doc/mismatch.rst. `make blocks` runs the block benches at typical.

The project needs the sign-off command `signoff` on the PATH, with ngspice, xschem and the IHP SG13G2 kit
under $PDK_ROOT. `signoff run` ends with its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that fails is listed in signoff/pending, which `make test` prints at the end.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| xschem/ | one schematic for each leaf: ota, cmfb, bias, trim_dac, level_shifter, sampler |
| spice/hamsa.spice | the hand-written levels above the leaves: hamsa_core and hamsa |
| benches/ | the ngspice benches named by the specification rows and the project's own rows (cm1_loop breaks the first-stage common-mode loop), and block benches in benches/blocks |
| scripts/ | the THD post-processor, the noise-group sums and the crossing and mismatch collector (Tcl), and the production trim routine (Python) |
| signoff/ | the configuration, the locked limits (the OTA's is for the drawn OTA, not built yet), the list of open items, and in signoff/crossings the crossing corners |
| tests/ | tests of the scripts, and the planted faults in tests/faults |
| doc/ | the design review table, bench CPU times, the crossing and mismatch records, and notes on design failures |
