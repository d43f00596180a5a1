# Settling missed at slow and cold

## Failure
At ss_cold (vdd 1.08 V) the step settled in 21.3 ns. While the OTA slews, the class-AB first stage pulls
its output common mode down, so the output common mode rose by up to 0.18 V and the rising output reached
1.03 V, where the stage-2 PMOS leaves saturation. The common mode then recovered at the pace of the
common-mode loop and the differential error followed it.

## Fix
Stage 2 now carries about 0.6 mA a side (45 um NMOS and 90 um PMOS output devices in place of 30 um and 60 um),
and the first-stage common-mode loop's sense and reference pairs are twice as wide, which also halved the
spread of the output common mode over the corners. Settling at ss_cold was then 18.0 ns in the CI run of that stage of the design (commit aca3857). The one-sided slewing that remained is the subject of doc/notes/folding-node-lock-up.md.
A stronger first-stage common-mode loop alone (attempt with 2u pairs and 3:1 sinks at the old stage-2
current) made settling worse, at 21.8 ns.

The figures in the failure section come from `signoff sim signoff/hamsa.toml BENCH --corner CORNER` runs of the bench named there, made at that stage of the design; the figures of the current design are those of the run named in the README.
