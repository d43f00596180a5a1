# Hold noise over the limit

## Failure
The noise bench gives 310 to 337 uV rms differential at 85 C against the specification's 200 uV. The
sampled term is about 100 uV and the load-gate term about 25 uV; the hold term from .noise is about 300 uV.
Its density is flat near 13 nV/rtHz at the output up to the closed-loop bandwidth of about 400 MHz, and
flicker noise adds little above 100 kHz.

## Cause
In the class-AB input, each input device's source sits on the FVF output of the other input. A noise
current in an FVF follower or in its current sink must be taken up by the follower's gate-source voltage,
so it appears at node X as a voltage equal to the current over the follower's gm, in series with the
input. A breakdown of .noise at tt (1 MHz to 10 GHz) gave 47% of the output noise power to the two
followers, 22% to their two sinks, and 12% to the input devices whose drains feed the recycling mirrors.

## Attempts
| Attempt | Change | Noise at tt, 85 C |
| --- | --- | --- |
| 1 | first cut, sinks 5u/1u at 25 uA | 322 uV |
| 2 | long-channel sinks (6u/8u) from their own bias line, to lower the sink gm | 344 uV |

Neither was kept beyond attempt 1. Reaching the limit needs the FVF followers' gm about three times
higher, which at this topology means about three times the first-stage current and would break the power
limit, or a narrower closed-loop bandwidth, which the settling row cannot give up. The row stays open in
signoff/pending with its best figure.
