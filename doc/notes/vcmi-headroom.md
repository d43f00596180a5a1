# FVF feedback device in triode at slow and cold

## Failure
vcmi is made as vdd less a resistor drop less the gate-source voltage of an input-device replica, so that node X sits a fixed drop below vdd. With a 0.2 V drop, X was only 0.09 V below vdd at ss_cold with vdd at 1.08 V, because the replica's gate-source voltage ran lower than the input devices'. The FVF feedback device entered triode and the loop gain fell.

## Fix
The resistor drop is 0.3 V (rppd 0.5 um by 27 um at 20 uA). In the operating point of the loop bench at ss_cold, X now sits 0.18 V below vdd and vcmi is 0.27 V.

The figures in the failure section come from `signoff sim signoff/hamsa.toml BENCH --corner CORNER` runs of the bench named there, made at that stage of the design; the figures of the current design are those of the run named in the README.
