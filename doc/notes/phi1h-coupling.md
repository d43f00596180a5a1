# Output common mode 8 mV high from the phi1h track

## Failure
With both drawn blocks extracted, a whole `signoff run` of the macro met cm_end at every corner but ended the hold 17.7 mV above vcm at ss_cold, against 9.1 mV on the schematic. The startup bench, which waits for the common mode to stay within 10 mV of vcm, read 2.25 us there against 2 us.

## Cause
The extracted OTA simulated without any of its wiring capacitance gave 9.4 mV at ss_cold, with only the capacitance to vdd and vss 9.8 mV, and with only the coupling between signal nets 16.8 mV. The largest coupling to a switched net was the phi1h track, a full-width metal5 line beside vbl (11.8 fF) and the common-mode loop's mirror gates cn and cnk (3.1 fF). Each 3 V edge of phi1h kicked vbl, the level to which the load gates are reset in phi1, and the first-stage common-mode loop.

## Fix
The phi1h track now lies between two vss tracks, and vbl and the load gates gp and gn sit away from it, between quiet nets. phi1h couples to nothing but vss in the extraction. The held common mode at ss_cold is 9.9 mV above vcm (`signoff sim signoff/hamsa.toml step --corner ss_cold`).

Every run above was made on a drawing before commit 8f6e30a that was never committed. The CI run of that commit, named in the README, gives the figures of the design as it stands.
