# Output common mode 80 mV off vcm

## Failure
The switched-capacitor CMFB first drove the stage-2 PMOS gates directly. Its capacitors force cmfb minus vbcm to equal the output common-mode error, so any difference between the stage-2 current and the vbcm replica appeared one-to-one at the output. The cm_loop bench showed 80 mV at tt, and the loop gain was only 19 dB because the sense capacitors drove the large stage-2 gates.

## Fix
The stage-2 PMOS now takes a fixed bias (vbp2), and cmfb sets the reference of the first-stage common-mode loop, so the output common mode is corrected through both stages. vbcm is the gate voltage of a stage-2 NMOS replica at the stage-2 current density. The replica was widened from 0.75 um to 1.25 um to offset the narrow-channel shift against the 5 um fingers of the output device. In the CI run of that stage of the design (commit aca3857), the cm_loop bench put the output common mode between -2.3 mV (ss_cold) and +10.0 mV (ff_cold) from vcm, and the startup bench saw it settle within 10 mV in 0.10 to 0.25 us. The replica has since moved to 0.13 um gates and four fingers (doc/notes/vbcm-replica.md).

The figures in the failure section come from `signoff sim signoff/hamsa.toml BENCH --corner CORNER` runs of the bench named there, made at that stage of the design; the figures of the current design are those of the run named in the README.
