# Output moved by 200 mV at the start of sampling

## Failure
When phi1 closes the input switch, the bottom plate jumps from the held output to the new input. The top plates are already joined to vcmi, but through about 120 ohm, so a differential kick of about 0.3 V reaches the OTA inputs for a fraction of a nanosecond. The OTA is open loop in phi1 and slewed on it, and the next hold started up to 218 mV away from the previous sample, which cost settling time.

## Fix
An lv NMOS on phi1a_b now shorts the two top plates together in the sampler. The kick seen by the OTA is halved and the output then stays within about 80 mV of the previous sample at tt, with settling 1.7 ns shorter.
