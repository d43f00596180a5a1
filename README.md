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

The tables are signoff's spec/table.md from `bash .ci/run` on a clean clone of this repository (2026-12-25, commit 0f5bc7d), with an empty HOME. The run took 1777 s on 8 cores. Every bench simulates the OTA and the bias generator from their extracted netlists. Status "met" marks a row whose bench holds only those two drawn cells. "Met on the schematic" marks a row whose bench also holds the blocks that are not drawn (sampler, CMFB, trim DAC, level shifters and the kit's phase buffers), which are simulated from their schematics with estimated wire loads. The noise row is open and listed in signoff/pending, and the offset before trim is a stretch row. The last ten rows are the project's own: the hot and fast-hot cases of design review D1, the output common mode of D3, the first-stage common-mode loop of D5 and the previous sample at the start of hold of R3. Their limits are derived in doc/design_review.rst. signoff ended the run SIGNOFF OPEN, with only the noise row open, and all three planted circuit faults were caught.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA DC gain, differential, open loop | at least 70 | 73.663 | dB | ss_hot | 73.663 | 77.608 | met |
| Phase margin of the hold configuration, 1 pF a side | at least 55 | 69.131 | deg | ff_cold | 69.131 | 77.662 | met on the schematic |
| 0.8 V differential step to 0.1% of its ideal value, from the start of hold | at most 20 | 12.435 | ns | ss_cold | 7.256 | 12.435 | met on the schematic |
| Held value against the sampled input at the end of hold, typical | at most 0.8 | 0.4806 | mV | tt | 0.4806 | 0.4806 | met on the schematic |
| Held value against the sampled input at the end of hold | at most 0.8 | 0.6777 | mV | ss_hot | 0.3765 | 0.6777 | met on the schematic |
| 0.8 V differential step to 0.1%, slow and cold with vdd 1.08 V and vddio 3.6 V | at most 20 | 12.551 | ns | ss_cold vddio=3.6 | 12.551 | 12.551 | met on the schematic |
| Held value against the sampled input, slow and cold with vdd 1.08 V and vddio 3.6 V | at most 0.8 | 0.4735 | mV | ss_cold vddio=3.6 | 0.4735 | 0.4735 | met on the schematic |
| Input offset after the trim search, every mismatch sample, typical | at most 0.5 | 0.24081 | mV | tt sample 9 | 0.0013486 | 0.24081 | met on the schematic |
| Input offset before trim, mean plus and minus three sigma, typical | at least -4, at most 4 | 6.1833 | mV | tt, 3sigma of 20 samples | -5.6487 | 6.1833 | missed on the schematic (stretch) |
| THD of the held samples, 0.8 Vpp differential sine near 1 MHz, coherent | at most -60 | -99.24 | dBc | ff_cold | -105.35 | -99.24 | met on the schematic |
| Sampled noise in hold, rms differential, at 85 C: OTA part from .noise plus kT/C | at most 200 | 254.02 | uV | ff_cold temp=85 | 232.32 | 254.02 | missed on the schematic |
| Power from both rails while sampling the THD sine at 20 MS/s | at most 3.5 | 2.6511 | mW | tt | 2.6511 | 2.6511 | met on the schematic |
| Model's settling time to 0.1% against the transistors', same corner | at most 10 | 9.9767 | % | tt | 0.3583 | 9.9767 | met on the schematic |
| Phase margin of the common-mode loop in hold | at least 45 | 91.444 | deg | ff_cold | 91.444 | 93.023 | met on the schematic |
| From the end of the supply ramp until the output common mode stays within 10 mV of vcm | at most 2 | 0.0979 | us | ss_hot | 0 | 0.0979 | met on the schematic |
| OTA DC gain, typical at 85 C | at least 70 | 72.956 | dB | tt temp=85 | 72.956 | 72.956 | met |
| 0.8 V differential step to 0.1%, typical at 85 C | at most 20 | 9.5674 | ns | tt temp=85 | 9.5674 | 9.5674 | met on the schematic |
| Held value against the sampled input, typical at 85 C | at most 0.8 | 0.5436 | mV | tt temp=85 | 0.5436 | 0.5436 | met on the schematic |
| OTA DC gain, fast at 85 C with vdd 1.08 V | at least 70 | 71.351 | dB | ff_cold temp=85 vdd=1.08 | 71.351 | 71.351 | met |
| 0.8 V differential step to 0.1%, fast at 85 C with vdd 1.08 V and vddio 3.0 V | at most 20 | 11.492 | ns | ff_cold temp=85 vdd=1.08 vddio=3.0 | 11.492 | 11.492 | met on the schematic |
| Held value against the sampled input, fast at 85 C with vdd 1.08 V and vddio 3.0 V | at most 0.8 | 0.6262 | mV | ff_cold temp=85 vdd=1.08 vddio=3.0 | 0.6262 | 0.6262 | met on the schematic |
| Peak output common-mode deviation from vcm during the hold of a 0.8 V step | at most 100 | 58.757 | mV | ff_cold | 22.335 | 58.757 | met on the schematic |
| Output common-mode error at the end of hold | at most 20 | 9.8575 | mV | ss_cold | 2.6552 | 9.8575 | met on the schematic |
| Largest loop gain of the first-stage common-mode loop in hold; below 0 dB it cannot oscillate | at most -6 | -18.948 | dB | ff_cold | -20.309 | -18.948 | met on the schematic |
| Output at the 50% point of phi2 against the previous sample | at most 20 | 13.186 | mV | ff_cold | 9.3897 | 13.186 | met on the schematic |

The model row compares the real-number model (model/hamsa.sv) with the transistors at each corner. Its parameters, the settling times it compares and the two-pole estimate of design review R2 are in the datasheet, doc/datasheet.rst, which also holds the pins, timing, curves and the trim procedure.

signoff/ota.toml judges the drawn cells alone. Both pass DRC with zero errors and LVS, the planted layout fault is caught by LVS, and the run ends SIGNOFF PASS. Its rows are the locked DC gain on the extracted OTA (the first row above, from the same bench) and the project's own rows on scripts/rule_check.py:

| Figure | OTA | Bias generator | Limit |
| --- | --- | --- | --- |
| LU.b, largest distance from N+ Activ outside NWell to a substrate tie | 6.70 um | 3.15 um | at most 20 um |
| Spaces under the four wide-line rules (Metal1, Metal2 to Metal5, 10 um lines, TopMetal2) | 0 | 0 | 0 |
| Smallest margin to the Metal1 wide-line space | 0.88 um | 1.18 um | at least 0 |
| Smallest margin to the Metal2 to Metal5 wide-line space | 0.21 um | 0.22 um | at least 0 |

No row judges the margin to the 10 um rule, which the script gives as 0.55 um in the OTA. In the bias generator it finds no space within 2.6 um of its one such line, and neither cell uses TopMetal2, so those give no margin.

## Layout

The OTA and the bias generator are drawn, each by one Magic Tcl script in layout/ that places the kit's
own device generators (the sg13g2 procedures under $PDK_ROOT/ihp-sg13g2/libs.tech/magic) and paints the
wiring as plain rectangles. `make layout` writes build/gds/ota.gds and build/gds/bias.gds, which are not
committed. Every bench of the macro simulates both cells from their extracted netlists (capacitance
only), and the other blocks from their schematics with estimated wire loads.

![OTA layout](doc/ota_layout.png)

The OTA measures 96.0 x 131.2 um (12,595 um2), the bias generator 46.4 x 40.2 um (1,865 um2). The two
halves of the OTA are mirror images about the vertical axis. The Miller caps and nulling resistors lie
below the devices and the load-gate caps above them. Two NMOS rows hold stage 2, the cascodes, the
follower sinks, the recycling mirrors and the clamps, and above them, in one NWell, lie the PMOS loads
and cascodes, the input quad and the stage-2 sources. Each device has metal3 straps over its fingers,
metal4 risers join them to metal5 tracks, and metal4 spines at both edges join the tracks of a net. The
quasi-floating load gates run innermost, with vss beside them (doc/notes/load-gate-coupling.md), and
the phi1h track runs between two vss tracks (doc/notes/phi1h-coupling.md). The wiring of each mirrored
pair of nets is drawn as a mirror image too. Where a pair cannot be, it gets the same neighbours another
way: the two quad rows hold partner units and lanes, and the nets that cross the axis (foldp and foldn in
N2, gp and gn above P4) run between supply tracks (doc/notes/input-asymmetry.md). In the
bias generator the decoupling caps lie over the devices, and every device keeps the schematic's finger
width (doc/notes/bias-finger-split.md).

| Group | Arrangement | Centroid offset |
| --- | --- | --- |
| Input quad and followers (M4a to M4d, Mfp, Mfn) | 32 single-finger units in two rows of 16 between dummies, each row symmetric about the axis | 0.000 um |
| Recycling mirrors (M24a:M24b, M24c:M24d) | two-finger units at 1:2 in the order dummy b a b b a b dummy | 0.000 um |
| Common-mode sense quad (Ms1, Ms2 against Mr1, Mr2, with the tail Mt1, Mt2) | mirrored pairs in the first NMOS row, sense and reference each split across the axis | 0.000 um |
| The two halves | 19 mirrored pairs of devices | 0.000 um |

The offsets are printed by layout/ota.tcl. signoff/ota.toml, of kind analog, runs the kit's KLayout DRC
and Magic with netgen for LVS on both cells, holds the locked DC gain row on the extracted OTA, and runs
scripts/rule_check.py on the GDS. That script measures two of the kit's rules apart from the deck, LU.b
(largest distance from N+ Activ outside NWell to a substrate tie, at most 20 um) and the spacing beside
wide lines, and rows of the project's own judge its figures. The planted layout fault
tests/faults/ota_quad_finger.patch puts one finger of M4a on inn, and LVS must refuse it.
`python3 doc/ota_layout.py build/gds/ota.gds doc/ota_layout.png` renders the picture.

## Use

`make` netlists the xschem leaves and draws the OTA and the bias generator into build/, then runs the main
job, the step bench at the typical corner.
`make test` runs the project's own tests (tests/), the model's self-checking testbench in Icarus
(`make model-test`), and then `signoff run` on every configuration in signoff/.
`bash .ci/run` installs what the tests need and calls `make test`.

Longer runs stay outside CI and record their figures, failures too. `make crossings` runs the step,
loop and AC benches and every block bench at the crossings of the specified ranges and writes
doc/crossings.rst. `make mismatch` runs the trim bench over 50 mismatch samples with a seed other than CI's
and writes doc/mismatch.rst. `make model-runs` runs the model's trim search over 1000 offsets and its long
spectra and writes doc/model_runs.rst. `make plots` draws the datasheet's curves. `make blocks` runs the
block benches at typical.

The macro contains no synthesised logic. The phase buffers are kit cells and the trim bits are static
pins, so there is no OpenROAD flow and no planted logic fault.

The project needs the sign-off command `signoff` on the PATH, with ngspice, xschem, Magic, Icarus Verilog
and the IHP SG13G2 kit under $PDK_ROOT, Python's klayout module, and gnuplot for the plots and their tests. `signoff run` ends with its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that fails is listed in signoff/pending, which `make test` prints at the end.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| xschem/ | one schematic for each leaf: ota, cmfb, bias, trim_dac, level_shifter, sampler |
| spice/hamsa.spice | the hand-written levels above the leaves: hamsa_core and hamsa |
| benches/ | the ngspice benches named by the specification rows and the project's own rows (cm1_loop breaks the first-stage common-mode loop), the model bench's slewing and static runs, and block benches in benches/blocks |
| model/ | the real-number SystemVerilog model of the macro and its Icarus testbenches |
| scripts/ | the THD post-processor, the noise-group sums, the crossing and mismatch collector, the model bench and the model's long runs (Tcl), the production trim routine, its table form for the model, and the kit-rule measurement on drawn GDS (Python) |
| layout/ | the Magic Tcl scripts that draw the OTA and the bias generator |
| signoff/ | the macro's configuration, the drawn OTA's (ota.toml), their locked limits, the list of open items, in signoff/crossings the crossing corners and in signoff/plots the plot benches |
| tests/ | tests of the scripts, the block benches' arithmetic and the model, and the planted faults in tests/faults |
| doc/ | the datasheet and its curves (doc/plots holds their scripts), the design review table, bench CPU times, the crossing, mismatch and model records, notes on design failures, and the OTA layout picture with its script |
