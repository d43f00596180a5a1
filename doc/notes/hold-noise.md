# Hold noise over the limit

## Failure
The noise bench gives 352 to 367 uV rms differential at 85 C against the specification's 200 uV (run of
`bash .ci/run` recorded in doc/cpu_time.rst). The sampled term is about 104 uV and the load-gate term about
24 uV; the hold term from .noise is about 340 uV.
Its density is flat near 13 nV/rtHz at the output up to the closed-loop bandwidth of about 400 MHz, and
flicker noise adds little above 100 kHz.

## Cause
In the class-AB input, each input device's source sits on the FVF output of the other input. A noise
current in an FVF follower or in its current sink must be taken up by the follower's gate-source voltage,
so it appears at node X as a voltage equal to the current over the follower's gm, in series with the
input. A breakdown of .noise at tt and 85 C (1 kHz to 10 GHz) gave 45% of the output noise power to the
two followers, 21% to their two sinks, and 11% to the input devices whose drains feed the recycling
mirrors. Of each follower's 103 uV, channel noise makes most; its gate-current noise adds 44 uV.

## Attempts
| Attempt | Change | Noise at tt, 85 C |
| --- | --- | --- |
| 1 | first cut, sinks 5u/1u at 25 uA | 322 uV |
| 2 | long-channel sinks (6u/8u) from their own bias line, to lower the sink gm | 344 uV |
| 3 | followers three times wider at three times the current, sinks 18u/1u | 347 uV |
| kept | first cut with stage 2 at 0.6 mA a side and the stronger first-stage common-mode loop | 359 uV |

Attempts 1 and 2 were made before stage 2 was raised to 0.6 mA a side, which added about 30 uV. Attempt 3
also lowered the phase margin at ff_cold to 50 degrees and moved the output common mode by 80 mV, so none
was kept. Reaching the limit needs the FVF followers' noise cut by more than half
without widening the closed-loop bandwidth, which the settling row cannot give up. The row stays open in
signoff/pending with its best figure.

The figures in the failure section come from `signoff sim signoff/hamsa.toml BENCH --corner CORNER` runs of the bench named there, made at that stage of the design; the figures of the current design are those of the run named in the README.
