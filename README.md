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

The tables are signoff's spec/table.md from `bash .ci/run` on a clean clone of this repository (2026-12-25, commit e88d742), run as `env -i PATH=/usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin HOME= CI=true bash .ci/run`, so with an empty HOME and the system's python3. The run took 1828 s on 8 cores. Every bench simulates the OTA and the bias generator from their extracted netlists. Status "met" marks a row whose bench holds only those two drawn cells. "Met on the schematic" marks a row whose bench also holds the blocks that are not drawn (sampler, CMFB, trim DAC, level shifters and the kit's phase buffers), which are simulated from their schematics with estimated wire loads. The noise row is out of reach with the specified topology within 3.5 mW, as the lock records, and the offset before trim is a stretch row. The rows after the locked ones are the project's own: the hot and fast-hot cases of design review D1, the output common mode of D3, the first-stage common-mode loop of D5, the previous sample at the start of hold of R3, the I/O rail's power share, the model's agreement within 5% of G5, the rejection rows of G3, the common-mode error over mismatch of G2, the trimmed offset held at 0 and 85 C of G1 and the trim reading one period later of G4. Their limits are derived in doc/design_review.rst. signoff ended the run SIGNOFF OPEN, with the noise row and model_agreement_close open, both listed in signoff/pending, and all three planted circuit faults were caught.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA DC gain, differential, open loop | at least 70 | 73.376 | dB | ss_hot | 73.376 | 77.596 | met |
| Phase margin of the hold configuration, 1 pF a side | at least 55 | 66.628 | deg | ff_cold | 66.628 | 75.454 | met on the schematic |
| 0.8 V differential step to 0.1% of its ideal value, from the start of hold | at most 20 | 11.441 | ns | ss_cold | 8.5607 | 11.441 | met on the schematic |
| Held value against the sampled input at the end of hold, typical | at most 0.8 | 0.5129 | mV | tt | 0.5129 | 0.5129 | met on the schematic |
| Held value against the sampled input at the end of hold | at most 0.8 | 0.6722 | mV | ss_hot | 0.4592 | 0.6722 | met on the schematic |
| 0.8 V differential step to 0.1%, slow and cold with vdd 1.08 V and vddio 3.6 V | at most 20 | 11.406 | ns | ss_cold vddio=3.6 | 11.406 | 11.406 | met on the schematic |
| Held value against the sampled input, slow and cold with vdd 1.08 V and vddio 3.6 V | at most 0.8 | 0.4577 | mV | ss_cold vddio=3.6 | 0.4577 | 0.4577 | met on the schematic |
| Input offset after the trim search, every mismatch sample, typical | at most 0.5 | 0.2527 | mV | tt sample 14 | 0.002847 | 0.2527 | met on the schematic |
| Input offset before trim, mean plus and minus three sigma, typical | at least -4, at most 4 | 5.6685 | mV | tt, 3sigma of 20 samples | -4.5377 | 5.6685 | missed on the schematic (stretch) |
| THD of the held samples, 0.8 Vpp differential sine near 1 MHz, coherent | at most -60 | -105.4 | dBc | ss_hot | -121.18 | -105.4 | met on the schematic |
| Sampled noise in hold, rms differential, at 85 C: OTA part from .noise plus kT/C | at most 200 | 254.95 | uV | ff_cold temp=85 | 232.99 | 254.95 | missed on the schematic |
| Power from both rails while sampling the THD sine at 20 MS/s | at most 3.5 | 2.7313 | mW | tt | 2.7313 | 2.7313 | met on the schematic |
| Model's settling time to 0.1% against the transistors', same corner | at most 10 | 9.013 | % | ss_cold | 1.5774 | 9.013 | met on the schematic |
| Phase margin of the common-mode loop in hold | at least 45 | 84.365 | deg | ff_cold | 84.365 | 87.871 | met on the schematic |
| From the end of the supply ramp until the output common mode stays within 10 mV of vcm | at most 2 | 0.0979 | us | ss_hot | 0 | 0.0979 | met on the schematic |
| OTA DC gain, typical at 85 C | at least 70 | 72.991 | dB | tt temp=85 | 72.991 | 72.991 | met |
| 0.8 V differential step to 0.1%, typical at 85 C | at most 20 | 9.5052 | ns | tt temp=85 | 9.5052 | 9.5052 | met on the schematic |
| Held value against the sampled input, typical at 85 C | at most 0.8 | 0.5708 | mV | tt temp=85 | 0.5708 | 0.5708 | met on the schematic |
| OTA DC gain, fast at 85 C with vdd 1.08 V | at least 70 | 71.013 | dB | ff_cold temp=85 vdd=1.08 | 71.013 | 71.013 | met |
| 0.8 V differential step to 0.1%, fast at 85 C with vdd 1.08 V and vddio 3.0 V | at most 20 | 12.515 | ns | ff_cold temp=85 vdd=1.08 vddio=3.0 | 12.515 | 12.515 | met on the schematic |
| Held value against the sampled input, fast at 85 C with vdd 1.08 V and vddio 3.0 V | at most 0.8 | 0.6648 | mV | ff_cold temp=85 vdd=1.08 vddio=3.0 | 0.6648 | 0.6648 | met on the schematic |
| Peak output common-mode deviation from vcm during the hold of a 0.8 V step | at most 100 | 65.573 | mV | ff_cold | 30.601 | 65.573 | met on the schematic |
| Output common-mode error at the end of hold | at most 20 | 8.1067 | mV | ss_cold | 4.0226 | 8.1067 | met on the schematic |
| Largest loop gain of the first-stage common-mode loop in hold; below 0 dB it cannot oscillate | at most -6 | -10.597 | dB | ff_cold | -10.97 | -10.597 | met on the schematic |
| Output at the 50% point of phi2 against the previous sample | at most 20 | 15.521 | mV | ff_cold | 12.531 | 15.521 | met on the schematic |
| Power from vddio while stepping at 20 MS/s, level shifters and hv switch gates | at most 200 | 143.51 | uW | ff_cold | 97.47 | 143.51 | met on the schematic |
| Model's settling time to 0.1% against the transistors', same corner, within half the specification's margin | at most 5 | 9.013 | % | ss_cold | 1.5774 | 9.013 | missed on the schematic |
| Differential output per output common mode in hold, 1 MHz; 100 mV gives under 1/8 of a 10-bit step | at most -61 | -87.071 | dB | ss_hot | -88.858 | -87.071 | met on the schematic |
| Differential output per vdd ripple in hold, 1 MHz; 120 mV gives under 1/8 of a 10-bit step | at most -62 | -74.423 | dB | ss_cold | -75.796 | -74.423 | met on the schematic |
| Differential output per vddio ripple in hold, 1 MHz; 300 mV gives under 1/8 of a 10-bit step | at most -70 | -134.97 | dB | ff_cold | -136.2 | -134.97 | met on the schematic |
| Output common-mode error at the operating point of the hold configuration, every mismatch sample, typical | at most 20 | 12.353 | mV | tt sample 8 | 0.44962 | 12.353 | met on the schematic |
| Input offset at 0 C with the code found at 27 C, every mismatch sample, typical | at least -0.5, at most 0.5 | 0.32851 | mV | tt sample 14 | -0.30353 | 0.32851 | met on the schematic |
| Input offset at 85 C with the code found at 27 C, every mismatch sample, typical | at least -0.5, at most 0.5 | 0.32196 | mV | tt sample 10 | -0.25928 | 0.32196 | met on the schematic |
| Change of the trimmed offset when read one period later, every mismatch sample, typical | at least -0.02, at most 0.02 | -0.0044885 | mV | tt sample 5 | -0.0044885 | 0.0040703 | met on the schematic |

The model row compares the real-number model (model/hamsa.sv) with the transistors at each corner. Its parameters, the settling times it compares and the two-pole estimate of design review R2 are in the datasheet, doc/datasheet.rst, which also holds the pins, timing, curves and the trim procedure.

signoff/ota.toml judges the drawn cells alone. Both pass DRC with zero errors and LVS, the planted layout fault is caught by LVS, and the run ends SIGNOFF PASS. Its rows are the locked DC gain on the extracted OTA (the first row above, from the same bench) and the project's own rows on scripts/rule_check.py:

| Figure | OTA | Bias generator | Limit |
| --- | --- | --- | --- |
| LU.b, largest distance from N+ Activ outside NWell to a substrate tie | 6.70 um | 4.10 um | at most 20 um |
| Spaces under the four wide-line rules (Metal1, Metal2 to Metal5, 10 um lines, TopMetal2) | 0 | 0 | 0 |
| Smallest margin to the Metal1 wide-line space | 0.88 um | 1.18 um | at least 0 |
| Smallest margin to the Metal2 to Metal5 wide-line space | 0.51 um | 0.22 um | at least 0 |

No row judges the margin to the 10 um rule, which the script gives as 0.15 um in the OTA. In the bias generator it finds no space within 2.6 um of its one such line, and neither cell uses TopMetal2, so those give no margin.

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
`python3 doc/layout_picture.py doc/ota_layout.png build/gds/ota.gds` renders the picture.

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
