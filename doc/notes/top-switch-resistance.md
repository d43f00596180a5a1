# Sampler bench: the top switch's resistance

## Failure
The sampler block bench printed ron_top_ohm from 1 mV across the positive top switch while the negative top plate sat at vcmi. Its current then flowed through the top switch and through the whole shorting switch between the top plates, so the figure was the two in parallel (23.3 ohm at the crossings recorded before). That is neither the common-mode resistance (the top switch alone) nor the differential one, which sees half the shorting switch. The tests of the block benches' arithmetic found it with a stand-in sampler of 60 and 90 ohm switches, which read 36 ohm.

## Fix
The negative top plate now sits 1 mV below vcmi, so a differential error is applied and the figure is the top switch in parallel with half the shorting switch. It is printed as ron_top_diff_ohm, 16.6 ohm at tt (`make blocks` on 2026-12-25 at commit 0f5bc7d), and the stand-in reads 25.7 ohm.
