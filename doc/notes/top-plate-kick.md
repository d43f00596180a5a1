# Output moved by 200 mV at the start of sampling

## Failure
When phi1 closes the input switch, the bottom plate jumps from the held output to the new input. The top plates are already joined to vcmi, but through about 120 ohm, so a differential kick of about 0.3 V reaches the OTA inputs for a fraction of a nanosecond. The OTA is open loop in phi1 and slewed on it, and the next hold started up to 218 mV away from the previous sample, which cost settling time.

## Fix
An lv NMOS on phi1a_b now shorts the two top plates together in the sampler. At 10 um it cut the offset of the next hold's start from 218 mV to about 80 mV at tt. It is now 30 um wide. The output started each hold 21 to 27 mV from the previous sample over the four corners in the CI run of commit aca3857, and 16 to 21 mV in the run named in the README. A 50 um switch gave 15 mV but raised the held error at ss_hot to 0.86 mV through its own charge, and a 0.3 um long one was worse still.

The figures in the failure section come from `signoff sim signoff/hamsa.toml BENCH --corner CORNER` runs of the bench named there, made at that stage of the design; the figures of the current design are those of the run named in the README.
