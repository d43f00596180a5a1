# Hold benches latched at slow and cold

## Failure
The top-plate fixtures first followed each output single-ended, so at DC the top-plate common mode followed the output common mode with a gain of one. At ss_cold the operating point then settled in a latched state with the outputs at 40 mV, the inputs below ground and the FVF followers in triode. The loop bench read 6.6 dB of loop gain. The transient step at the same corner worked, so the latch belonged to the fixture and not to the macro.

## Fix
The top-plate fixtures now pass only the differential output, and hold the top-plate common mode at vcmi. The differential loop is still closed at DC, and the common-mode loop of the macro (cmfb) is unchanged.

The figures in the failure section come from `signoff sim signoff/hamsa.toml BENCH --corner CORNER` runs of the bench named there, made at that stage of the design; the figures of the current design are those of the run named in the README.
