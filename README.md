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

The tables are signoff's spec/table.md from `bash .ci/run` on a clean clone of this repository (2026-12-26, commit 702a581), run as `env -i PATH=/usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin HOME= CI=true bash .ci/run`, so with an empty HOME and the system's python3. The run took 2798 s on 8 cores, about 2 minutes over the 45 minutes aimed at (doc/cpu_time.rst). Every bench simulates all six leaves from their extracted netlists (capacitance only) and the kit's phase buffers from the kit's layout, so every row's status reads "met" or "missed" without "on the schematic". The noise row is out of reach with the specified topology within 3.5 mW, as the lock records, and the offset before trim is a stretch row. The rows after the locked ones are the project's own: the hot and fast-hot cases of design review D1, the output common mode of D3, the first-stage common-mode loop of D5, the previous sample at the start of hold of R3, the I/O rail's power share, the model's agreement within 5% of G5 and its agreement with the whole 10 uA of ibias into the pin and at 85 C on typical and fast process (H1), the rejection rows of G3, the common-mode error over mismatch of G2, the trimmed offset held at 0 and 85 C of G1 and the trim reading one period later of G4. Their limits are derived in doc/design_review.rst. The model rows feed ibias as the macro benches do, 10 uA beside 1 Mohm, except at the points marked gleak=0, which take the whole 10 uA into the pin. signoff ended the run SIGNOFF OPEN, with the noise row, model_agreement_close and model_agreement_hot open, all three listed in signoff/pending, and all three planted circuit faults were caught.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA DC gain, differential, open loop | at least 70 | 73.376 | dB | ss_hot | 73.376 | 77.596 | met |
| Phase margin of the hold configuration, 1 pF a side | at least 55 | 66.665 | deg | ff_cold | 66.665 | 75.467 | met |
| 0.8 V differential step to 0.1% of its ideal value, from the start of hold | at most 20 | 11.682 | ns | ss_hot | 8.7643 | 11.682 | met |
| Held value against the sampled input at the end of hold, typical | at most 0.8 | 0.5647 | mV | tt | 0.5647 | 0.5647 | met |
| Held value against the sampled input at the end of hold | at most 0.8 | 0.7206 | mV | ss_hot | 0.5248 | 0.7206 | met |
| 0.8 V differential step to 0.1%, slow and cold with vdd 1.08 V and vddio 3.6 V | at most 20 | 11.422 | ns | ss_cold vddio=3.6 | 11.422 | 11.422 | met |
| Held value against the sampled input, slow and cold with vdd 1.08 V and vddio 3.6 V | at most 0.8 | 0.5008 | mV | ss_cold vddio=3.6 | 0.5008 | 0.5008 | met |
| Input offset after the trim search, every mismatch sample, typical | at most 0.5 | 0.24893 | mV | tt sample 16 | 0.031509 | 0.24893 | met |
| Input offset before trim, mean plus and minus three sigma, typical | at least -4, at most 4 | -3.572 | mV | tt, 3sigma of 20 samples | -3.572 | 3.5018 | met (stretch) |
| THD of the held samples, 0.8 Vpp differential sine near 1 MHz, coherent | at most -60 | -105.27 | dBc | ss_cold | -111.62 | -105.27 | met |
| Sampled noise in hold, rms differential, at 85 C: OTA part from .noise plus kT/C | at most 200 | 255.04 | uV | ff_cold temp=85 | 233.19 | 255.04 | missed |
| Power from both rails while sampling the THD sine at 20 MS/s | at most 3.5 | 2.7253 | mW | tt | 2.7253 | 2.7253 | met |
| Model's settling time to 0.1% against the transistors', same corner | at most 10 | 9.1238 | % | ss_cold | 0.0021865 | 9.1238 | met |
| Phase margin of the common-mode loop in hold | at least 45 | 84.249 | deg | ff_cold | 84.249 | 87.773 | met |
| From the end of the supply ramp until the output common mode stays within 10 mV of vcm | at most 2 | 0.0979 | us | ss_hot | 0 | 0.0979 | met |
| OTA DC gain, typical at 85 C | at least 70 | 72.991 | dB | tt temp=85 | 72.991 | 72.991 | met |
| 0.8 V differential step to 0.1%, typical at 85 C | at most 20 | 9.6948 | ns | tt temp=85 | 9.6948 | 9.6948 | met |
| Held value against the sampled input, typical at 85 C | at most 0.8 | 0.6241 | mV | tt temp=85 | 0.6241 | 0.6241 | met |
| OTA DC gain, fast at 85 C with vdd 1.08 V | at least 70 | 71.013 | dB | ff_cold temp=85 vdd=1.08 | 71.013 | 71.013 | met |
| 0.8 V differential step to 0.1%, fast at 85 C with vdd 1.08 V and vddio 3.0 V | at most 20 | 12.879 | ns | ff_cold temp=85 vdd=1.08 vddio=3.0 | 12.879 | 12.879 | met |
| Held value against the sampled input, fast at 85 C with vdd 1.08 V and vddio 3.0 V | at most 0.8 | 0.7269 | mV | ff_cold temp=85 vdd=1.08 vddio=3.0 | 0.7269 | 0.7269 | met |
| Peak output common-mode deviation from vcm during the hold of a 0.8 V step | at most 100 | 64.059 | mV | ss_cold | 29.574 | 64.059 | met |
| Output common-mode error at the end of hold | at most 20 | 7.7943 | mV | ss_cold | 3.9045 | 7.7943 | met |
| Largest loop gain of the first-stage common-mode loop in hold; below 0 dB it cannot oscillate | at most -6 | -10.599 | dB | ff_cold | -10.971 | -10.599 | met |
| Output at the 50% point of phi2 against the previous sample | at most 20 | 15.918 | mV | ff_cold | 12.595 | 15.918 | met |
| Power from vddio while stepping at 20 MS/s, level shifters and hv switch gates | at most 200 | 136.24 | uW | ff_cold | 90.819 | 136.24 | met |
| Model's settling time to 0.1% against the transistors', same corner, within half the specification's margin | at most 5 | 9.1238 | % | ss_cold | 0.0021865 | 9.1238 | missed |
| Model's settling time to 0.1% against the transistors', same corner, ibias an ideal 10 uA into the pin | at most 10 | 9.816 | % | ff_cold gleak=0 | 2.0151 | 9.816 | met |
| Model's settling time to 0.1% against the transistors', typical and fast at 85 C, both bias sources | at most 10 | 27.698 | % | tt gleak=1e-06 temp=85 | 4.5228 | 27.698 | missed |
| Differential output per output common mode in hold, 1 MHz; 100 mV gives under 1/8 of a 10-bit step | at most -61 | -85.376 | dB | ss_hot | -86.693 | -85.376 | met |
| Differential output per vdd ripple in hold, 1 MHz; 120 mV gives under 1/8 of a 10-bit step | at most -62 | -74.283 | dB | ss_cold | -75.183 | -74.283 | met |
| Differential output per vddio ripple in hold, 1 MHz; 300 mV gives under 1/8 of a 10-bit step | at most -70 | -116.84 | dB | ff_cold | -118.56 | -116.84 | met |
| Output common-mode error at the operating point of the hold configuration, every mismatch sample, typical | at most 20 | 10.944 | mV | tt sample 8 | 0.49178 | 10.944 | met |
| Input offset at 0 C with the code found at 27 C, every mismatch sample, typical | at least -0.5, at most 0.5 | 0.27549 | mV | tt sample 16 | -0.27427 | 0.27549 | met |
| Input offset at 85 C with the code found at 27 C, every mismatch sample, typical | at least -0.5, at most 0.5 | 0.34943 | mV | tt sample 4 | -0.24612 | 0.34943 | met |
| Change of the trimmed offset when read one period later, every mismatch sample, typical | at least -0.02, at most 0.02 | -0.0065666 | mV | tt sample 3 | -0.0065666 | 0.0052575 | met |

The model row compares the real-number model (model/hamsa.sv) with the transistors at each corner. Its parameters, the settling times it compares and the two-pole estimate of design review R2 are in the datasheet, doc/datasheet.rst, which also holds the pins, timing, curves and the trim procedure.

signoff/ota.toml judges the drawn OTA and bias generator alone. Both pass DRC with zero errors and LVS, the planted layout fault is caught by LVS, and the run ends SIGNOFF PASS. Its rows are the locked DC gain on the extracted OTA (the first row above, from the same bench) and the project's own rows on scripts/rule_check.py:

| Figure | OTA | Bias generator | Limit |
| --- | --- | --- | --- |
| LU.b, largest distance from N+ Activ outside NWell to a substrate tie | 6.70 um | 4.10 um | at most 20 um |
| Spaces under the four wide-line rules (Metal1, Metal2 to Metal5, 10 um lines, TopMetal2) | 0 | 0 | 0 |
| Smallest margin to the Metal1 wide-line space | 0.88 um | 1.18 um | at least 0 |
| Smallest margin to the Metal2 to Metal5 wide-line space | 0.51 um | 0.22 um | at least 0 |

No row judges the margin to the 10 um rule, which the script gives as 0.15 um in the OTA. In the bias generator it finds no space within 2.6 um of its one such line, and neither cell uses TopMetal2, so those give no margin.

The other four leaves are judged alone, each by its own configuration of kind analog on the macro's four corners, from its block bench in benches/blocks on the extracted cell. All four pass DRC with zero errors and LVS, the planted layout fault tests/faults/trim_unit_bus.patch is caught by LVS, and each run ends SIGNOFF PASS in the same CI run. The sampler's configuration extracts its wiring resistance as well. The limits of the leaf rows are derived in doc/design_review.rst.

| Row | Limit | Worst | Where | Configuration |
| --- | --- | --- | --- | --- |
| Input switch on-resistance, largest over 0.4 to 0.8 V (sampler_ron_in) | at most 200 ohm | 147.35 ohm | ss_hot | signoff/sampler.toml |
| Charge injection on cmfb against vbcm in hold (cmfb_injection) | -10 to 10 mV | 1.062 mV | ff_cold | signoff/cmfb.toml |
| Largest step error of the trim DAC against its mean step (trim_dac_step_error) | at most 0.1 mV | 0.0015 mV | ss_cold | signoff/trim_dac.toml |
| The same over 20 mismatch samples (trim_dac_step_error_mismatch) | at most 0.1 mV | 0.049 mV | tt sample 7 | signoff/trim_dac.toml |
| Level shifter delay, vddio 3.0 and 3.6 V at every corner (level_shifter_delay) | at most 1.5 ns | 1.064 ns | ss_hot, vddio 3.0 V | signoff/level_shifter.toml |

| Figure | Sampler | CMFB | Trim DAC | Level shifter | Limit |
| --- | --- | --- | --- | --- | --- |
| LU.b, largest distance from N+ Activ outside NWell to a substrate tie | 9.40 um | 1.10 um | 4.40 um | 6.76 um | at most 20 um |
| Spaces under the four wide-line rules | 0 | 0 | 0 | 0 | 0 |
| Smallest margin to the Metal1 wide-line space | 1.68 um | 1.98 um | 0.09 um | no space under 2.22 um | at least 0 |
| Smallest margin to the Metal2 to Metal5 wide-line space | 0.06 um | 1.76 um | no space under 2.24 um | no space under 2.24 um | at least 0 |
| Extracted wiring (signoff's wiring_fF) | 118.0 fF | 45.8 fF | 466.9 fF | 24.9 fF | |

Where the script finds no space near a wide line it gives no margin, and no row judges one there. The level shifter's weakest point in its own configuration is ss_hot with vddio at 3.0 V, not the slow and cold corner at 3.6 V that the plan sized it for (0.886 ns there).

## Layout

Every leaf is drawn, each by one Magic Tcl script in layout/ that places the kit's own device generators
(the sg13g2 procedures under $PDK_ROOT/ihp-sg13g2/libs.tech/magic) and paints the wiring as plain
rectangles. `make layout` runs every script in layout/ and writes build/gds/CELL.gds, which is not
committed. Every bench of the macro simulates the six cells from their extracted netlists (capacitance
only, signoff's default; the sampler's wiring resistance is judged in its own configuration and its
open effect on the macro is listed in signoff/pending), and the kit's phase buffers
(sg13g2_buf_4) from the kit's own layout, which signoff extracts like the project's cells. The top level,
spice/hamsa.spice, is still hand-written SPICE with estimated loads on the wiring between the blocks.

![OTA layout](doc/ota_layout.png)

| Cell | Size | Area | Arrangement |
| --- | --- | --- | --- |
| ota | 96.0 x 131.2 um | 12,595 um2 | two mirrored halves, input quad in common centroid, Miller caps below and load-gate caps above the devices |
| bias | 46.4 x 40.2 um | 1,865 um2 | one NMOS and one PMOS row, decoupling caps over the devices |
| sampler | 60.0 x 47.4 um | 2,844 um2 | two mirrored sides, each Cs with its top plate up toward the OTA, input switches below, top-plate and flip switches above, the top-plate short on the axis |
| trim_dac | 86.0 x 56.2 um | 4,833 um2 | one array of 2u/4u units in a ring of dummies, each bit centred on the array, mirrored steering switches beside it, the reference below |
| cmfb | 24.4 x 29.0 um | 708 um2 | the four capacitors in a 2 x 2 group mirrored about the axis, the eight switches in one mirrored row under it in a guard ring |
| level_shifter | 16.6 x 17.25 um | 286 um2 | one NMOS and one PMOS row, the latch pair and its pull-downs mirrored, the lv inverter in its own well |

The two halves of the OTA are mirror images about the vertical axis. Two NMOS rows hold stage 2, the
cascodes, the follower sinks, the recycling mirrors and the clamps, and above them, in one NWell, lie the
PMOS loads and cascodes, the input quad and the stage-2 sources. Each device has metal3 straps over its
fingers, metal4 risers join them to metal5 tracks, and metal4 spines at both edges join the tracks of a
net. The quasi-floating load gates run innermost, with vss beside them (doc/notes/load-gate-coupling.md),
and the phi1h track runs between two vss tracks (doc/notes/phi1h-coupling.md). The wiring of each
mirrored pair of nets is drawn as a mirror image too. Where a pair cannot be, it gets the same neighbours
another way: the two quad rows hold partner units and lanes, and the nets that cross the axis (foldp and
foldn in N2, gp and gn above P4) run between supply tracks (doc/notes/input-asymmetry.md). In the bias
generator every device keeps the schematic's finger width (doc/notes/bias-finger-split.md).

In the sampler the top plates leave on TopMetal1 at the north edge, toward the OTA, and meet the
top-plate short through a tower of via arrays. Each input also runs under the other side's bottom plate,
where it couples to that plate as much as its own open switch couples it to its own, so an input step in
the gap between the phases reaches the top plates in common mode only
(doc/notes/sampler-start-of-hold.md). The inputs are on the south edge, the phases and vcmi on the west
edge. In the trim DAC the foldp and foldn straps leave at the east edge, toward the OTA, and the trim bits
at the south edge. Each channel track of the array ends at its last cut, which keeps the steering nodes'
wiring, and with it their load on the folding nodes, small (doc/notes/trim-fold-load.md).

| Group | Arrangement | Centroid offset |
| --- | --- | --- |
| Input quad and followers (M4a to M4d, Mfp, Mfn) | 32 single-finger units in two rows of 16 between dummies, each row symmetric about the axis | 0.000 um |
| Recycling mirrors (M24a:M24b, M24c:M24d) | two-finger units at 1:2 in the order dummy b a b b a b dummy | 0.000 um |
| Common-mode sense quad (Ms1, Ms2 against Mr1, Mr2, with the tail Mt1, Mt2) | mirrored pairs in the first NMOS row, sense and reference each split across the axis | 0.000 um |
| The two halves of the OTA | 19 mirrored pairs of devices | 0.000 um |
| Trim DAC bits 0 to 4, the eight diode units MDU and MP1, MP2 | 55 units in 5 rows of 11, each group point-symmetric about the centre unit | 0.000 um |
| Trim DAC replica pair (MRA, MRB) | two fingers each, A B B A between dummies | 0.000 um |
| The two sides of the sampler | 5 mirrored pairs, the top-plate short on the axis | 0.000 um |
| The two halves of the CMFB | 6 mirrored pairs of switches and capacitors | 0.000 um |
| Level shifter latch (M3, M4) and pull-downs (M5, M6) | mirrored about the cell's axis | 0.000 um |

The offsets are printed by the layout scripts. Each drawn cell has a configuration of kind analog of its
own: signoff/ota.toml for the OTA and the bias generator, whose DC gain row needs both, and
signoff/sampler.toml, cmfb.toml, trim_dac.toml and level_shifter.toml for the other four, on the
macro's four corners. Each runs the kit's KLayout DRC and Magic with netgen for LVS on its cells, holds
its row on the extracted cell from the cell's block bench, and runs scripts/rule_check.py on the GDS. That
script measures two of the kit's rules apart from the deck, LU.b (largest distance from N+ Activ outside
NWell to a substrate tie, at most 20 um) and the spacing beside wide lines, and rows of the project's own
judge its figures. Two planted layout faults must be caught: tests/faults/ota_quad_finger.patch puts one
finger of M4a on inn, and tests/faults/trim_unit_bus.patch puts the drain of one unit of bit 4 on bit 3's
steering node, and LVS must refuse both. `python3 doc/layout_picture.py doc/ota_layout.png
build/gds/ota.gds` renders the OTA's picture, and `python3 doc/layout_picture.py doc/leaves_layout.png
build/gds/sampler.gds build/gds/trim_dac.gds build/gds/cmfb.gds build/gds/level_shifter.gds` that of the
other leaves, side by side in that order.

![Sampler, trim DAC, CMFB and level shifter](doc/leaves_layout.png)

## Use

`make` netlists the xschem leaves and draws every leaf into build/, then runs the main job, the step bench
at the typical corner.
`make test` runs the project's own tests (tests/), the model's self-checking testbench in Icarus
(`make model-test`), and then `signoff run` on every configuration in signoff/.
`bash .ci/run` installs what the tests need and calls `make test`.

Longer runs stay outside CI and record their figures, failures too. `make crossings` runs the step,
loop and AC benches and every block bench at the crossings of the specified ranges, and the model bench
at ff, 85 C with the highest supplies, and writes doc/crossings.rst. `make mismatch` runs the trim bench over 50 mismatch samples with a seed other than CI's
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
| layout/ | one Magic Tcl script for each leaf |
| signoff/ | the macro's configuration, the drawn cells' own (ota.toml and one for each other leaf, with their shared corners in signoff/common), the locked limits, the list of open items, in signoff/crossings the crossing corners and in signoff/plots the plot benches |
| tests/ | tests of the scripts, the block benches' arithmetic and the model, and the planted faults in tests/faults |
| doc/ | the datasheet and its curves (doc/plots holds their scripts), the design review table, bench CPU times, the crossing, mismatch and model records, notes on design failures, and the layout pictures with their script |
