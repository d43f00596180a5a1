# DRC errors at the ends of the sampler's switch fingers

## Failure
The sampler's first drawing joined each finger of the four hv switches to its metal3 strap through one Via2, and with its wiring the input switch's largest on-resistance at tt read 103.7 ohm in the sampler's block bench, against 91.0 ohm on the schematic. With a column of three Via2 cuts on each finger instead, `signoff run signoff/sampler.toml` failed DRC with 20 errors of V2.c1, the Metal2 endcap enclosure of Via2.

## Cause
The straps lay 1.95 um from the finger's centre, so the outer cut of each column ended 0.015 um short of the end of the finger's Metal2, where the rule asks for 0.05 um.

## Fix
Each strap now covers one half of the 5 um finger and lies 1.38 um from its centre, with five cuts a finger, and the cuts end at least 0.065 um inside the Metal2. The same run ends with zero DRC errors. Where a switch's Metal2 covers only the half of each finger under its own strap (the input, flip and top-plate switches), the columns stay within that half.

Every run above was made on drawings that were never committed. The drawing as committed gives the figures of the design as it stands.
