# FVF feedback device in triode at slow and cold

## Failure
vcmi is made as vdd less a resistor drop less the gate-source voltage of an input-device replica, so that node X sits a fixed drop below vdd. With a 0.2 V drop, X was only 0.09 V below vdd at ss_cold with vdd at 1.08 V, because the replica's gate-source voltage ran lower than the input devices'. The FVF feedback device entered triode and the loop gain fell.

## Fix
The resistor drop is 0.3 V (rppd 0.5 um by 27 um at 20 uA). In the operating point of the loop bench at ss_cold, X then sat 0.18 V below vdd. With the followers at four times their first current (doc/notes/hold-noise.md) the FVF feedback device carries about 230 uA and keeps 17 to 57 mV of vds above vdsat at the four corners and at tt and 85 C, and is 25 mV into triode at ff, 85 C and 1.08 V, where the rows still hold (operating-point probe of the final design with `--schematic`).

The figures in the failure section come from `signoff sim signoff/hamsa.toml BENCH --corner CORNER` runs of the bench named there, made at that stage of the design; the figures of the current design are those of the run named in the README.
