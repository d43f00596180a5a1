# 1 Tohm fixtures lost against gate leakage

## Failure
The AC benches first held the load gates, the top plates and cmfb through 1 Tohm, as planned. Gate tunnelling in the lv devices leaks a few to a few tens of picoamperes, which moved the load gates from 0.62 V to 1.03 V and turned the loads off, so the operating point collapsed.

## Fix
The fixtures are 10 Mohm on the load gates and 100 Mohm on the top plates and cmfb. Their poles lie at about 40 kHz and 1.3 kHz, far below the 99 to 150 MHz crossover of the loop bench in the run named in the README, and they stay silent in .noise. The noise bench reports their share separately, with the fixtures made noisy for that one run. In the macro itself the gates float for 22 ns only, so the same leakage moves them by microvolts.

The figures in the failure section come from `signoff sim signoff/hamsa.toml BENCH --corner CORNER` runs of the bench named there, made at that stage of the design; the figures of the current design are those of the run named in the README.
