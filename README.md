# HAMSA

HAMSA is a 20 MS/s fully differential flip-around sample-and-hold hard macro on IHP SG13G2, the front end
of a column-readout ADC. Each side samples its input on a 1 pF cap_cmim with bottom-plate sampling, and in
hold the capacitor is flipped around a two-stage OTA, so the gain is one. The OTA's first stage is a class-AB
recycling folded cascode whose PMOS loads are driven, through quasi-floating gates, by the flipped voltage
followers that bias the input quad. A Miller-compensated common-source stage follows. The core runs from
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

RESULTS_TABLE

## Use

`make` netlists the xschem leaves into build/ and runs the main job, the step bench at the typical corner.
`make test` runs the project's own tests (tests/) and then `signoff run` on every configuration in signoff/.
`bash .ci/run` installs what the tests need and calls `make test`.

The project needs the sign-off command `signoff` on the PATH, with ngspice, xschem and the IHP SG13G2 kit
under $PDK_ROOT. `signoff run` ends with its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that fails is listed in signoff/pending, which `make test` prints at the end.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| xschem/ | one schematic for each leaf: ota, cmfb, bias, trim_dac, level_shifter, sampler |
| spice/hamsa.spice | the hand-written levels above the leaves: hamsa_core and hamsa |
| benches/ | the ngspice benches named by the specification rows, and block benches in benches/blocks |
| scripts/ | the THD post-processor (Tcl) and the production trim routine (Python) |
| signoff/ | the configuration, the locked limits and the list of open items |
| tests/ | tests of the two scripts, and the planted faults in tests/faults |
| doc/ | the design review table, bench CPU times and notes on design failures |
