# Output 28 mV from the previous sample at the start of hold with the drawn sampler

## Failure
The sampler's first drawing (commit e3bfed9) met its own rows. With its extracted netlist in place of the schematic in the macro's step bench, the output at the 50% point of phi2 lay 28.2 mV from the previous sample at ff_cold and 24.3 mV at ss_cold, against the 20 mV of previous_sample. The held error at ss and 85 C with vdd 1.08 V and vddio 3.0 V rose from 0.675 to 0.745 mV, and at ff and 85 C with vdd 1.08 V and vddio 3.0 V from 0.665 to 0.767 mV, near the 0.8 mV of the held-value rows.

## Cause
The step bench changes the input 2 ns after the end of hold, while every switch stays open until phi1 closes 0.9 ns later. The 3.3 fF between the strips of the input switch then moved the two floating bottom plates apart, and through Cs the top plates, while the OTA was open loop. Runs of the same deck with parts of the extracted sampler left out gave 23.9 mV without the wiring resistance, 16.6 mV without the resistance and that coupling, and 16.8 mV without any wiring, so about 7 mV came from the coupling and 4 mV from the resistance. Most of the resistance lay between the two top plates, in series with the short M7, 5.5 ohm a side from the plate to M7's strips.

The held error came from 0.14 fF between the flip switch and the top-plate wiring beside it. It carries a part of the previous output into the top plate's charge, about 0.1 mV for a full-scale step.

## Fix
- The input switch's two nets have their Metal2 on opposite halves of the fingers, which leaves 2.05 fF between them.
- Each input also runs on Metal4 under the other side's bottom plate, 2.03 fF in the extraction, so an input step reaches both bottom plates alike and moves the top plates in common mode only.
- The top plate meets M7's strap through a tower of via arrays from Metal3 to TopMetal1, 2.4 ohm a side.
- The flip switches lie 8 um from the top-plate switches, with their output Metal2 on the half of the fingers away from the top plate, 0.05 fF to it.

| Figure | Corner | Schematic | First drawing | Commit cbd8a00 |
| --- | --- | --- | --- | --- |
| previous_sample_mv | ff_cold | 15.86 | 28.23 | 18.92 |
| previous_sample_mv | ss_cold | 13.84 | 24.26 | 16.03 |
| hold_error_mv | ss, 85 C, vdd 1.08 V, vddio 3.0 V | 0.675 | 0.745 | 0.702 |
| hold_error_mv | ff, 85 C, vdd 1.08 V, vddio 3.0 V | 0.665 | 0.767 | 0.707 |

The figures are from `signoff sim CONFIG step --corner CORNER`, with CONFIG signoff/hamsa.toml for the schematic and, for the drawings, a copy of it that adds the sampler's layout with parasitics "rc", which is not committed. The runs with parts left out edited the sampler's subcircuit in signoff's run folder at ff_cold and ran its deck in ngspice. The sampler's own rows are still met (`signoff run signoff/sampler.toml`), with the largest input switch resistance 147.3 ohm at ss_hot.

The macro's configuration now takes the sampler's capacitance only, as for the other drawn cells, because with its wiring resistance the model's agreement at ss_cold went over the locked 10% (doc/notes/model-agreement-sampler-resistance.md). With capacitance only, the step bench gave 15.9 mV of previous_sample at ff_cold and a held error of 0.727 mV at ff, 85 C, vdd 1.08 V and vddio 3.0 V (`signoff sim signoff/hamsa.toml step --corner ff_cold` on commit e460ec1).
