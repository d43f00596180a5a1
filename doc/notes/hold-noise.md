# Hold noise over the limit

## Failure
The noise row (at most 200 uV rms differential at 85 C) is missed at every corner. The sampled term is about 105 uV and the load-gate term about 20 uV, so the hold part from `.noise` may take about 169 uV, and the first circuit's was 343 uV at tt and 85 C.

## Cause
Four things add to the hold noise of the class-AB input and its two-stage OTA.
- Each input device's source sits on the FVF output of the other side. A follower's channel noise and its sink's noise current appear at node X as a voltage in series with the input, divided by the follower's gm, so a follower at a quarter of the quad's gm adds four times an input device's noise.
- The Miller nulling resistor (590 ohm, about 3.2/gm of M11) made noise of its own and also lifted the loop's crossover, because above 1/(2 pi Rz Cc), about 110 MHz, Cc no longer compensates. The loop crossed over at 210 to 330 MHz and the noise bandwidth rose with it.
- The recycling mirrors copy the noise of the input devices that feed them, and their own, into the folding nodes at twice the current.
- Stage 2 driving about 1.25 pF leaves roughly kT(1 + gm13/gm11)/CL a side at its output, which its own Miller loop does not remove. That alone is about 115 uV differential.

The noise bench prints each group's share (fvf, input, mirrors, cascodes_loads, compensation, stage2, cm_loops, switches, bias_trim, other) from ngspice's per-generator summary, computed by scripts/noise_groups.tcl.

## Attempts
Every figure below is `signoff sim signoff/hamsa.toml noise --corner tt --at temp=85` on the design of that attempt, with the hold part in brackets.

| Attempt | Change | Noise at tt, 85 C | Kept |
| --- | --- | --- | --- |
| 1 | first cut, sinks 5u/1u at 25 uA | 322 uV | no |
| 2 | long-channel sinks (6u/8u) from their own bias line | 344 uV | no |
| 3 | followers three times wider at three times the current, sinks 18u/1u | 347 uV | no |
| landed | first cut with stage 2 at 0.6 mA a side | 359 uV (343 uV) | |
| after the D1 to D3 repair | tracking cascode bias, clamps, 0.13 um stage-2 NMOS | 360 uV (344 uV): fvf 202, compensation 155, stage2 122, mirrors 117, input 98 uV | |
| 4 | followers and sinks four times wider at four times the current (120 uA) | 328 uV (310 uV): Rz 150, followers 115, sinks 81 uV | yes |
| 5 | Rz 139 ohm, about 1/gm of M11 | 256 uV (232 uV) | no: phase margin 48 deg at ff_cold, settling 21.8 ns at ss_cold |
| 6 | Rz 278 ohm and Cc 3.2 pF; the clamp current recycled into o1 to win back the settling | 242 uV (215 uV) | yes |
| 7 | as 6 with Cc 4.7 pF | 228 uV (198 uV) | no: settling 20.5 ns at ss_cold and 21.8 ns at ss_hot |

Attempts 1 to 3 predate the repair of design review D1 to D3. Attempts 4 to 7 are the three required after it, and one more. The kept design, attempt 6 with the common-mode fixes that followed, is the one in the README's table.

## Analysis
With attempt 6 the hold loop crosses over at 99 MHz at ss_hot and settles there in about 14 ns, so the loop is already close to the narrowest that settling allows with the 10% margin of the plan. Stage 2 alone gives about 115 uV, so the first stage and everything else would have to come to about 120 uV from the present 175 uV, a further cut of half in noise power. The remaining power (about 0.8 mW at tt) cannot buy that by itself: doubling the first stage's current and Cc together halves its noise power but not stage 2's. The row therefore stays in signoff/pending with its best figure, which is the noise bench's worst corner in the run named in the README.

## Out of reach
The locked limits now mark the row out of reach with the specified topology within 3.5 mW, so it stays in signoff/pending with its best figure. In the CI run of e88d742 (OTA and bias extracted) the noise is 233 to 255 uV over the corners at 85 C, 241 uV at tt. Its breakdown at tt and 85 C, in uV rms differential:

| Source | uV |
| --- | --- |
| sampled kT/C (Cs share 0.83 of a 1.20 pF top plate) | 109 |
| stage 2 (M11 to M14) | 113 |
| Miller nulling resistors | 101 |
| hold switches | 42 |
| load gates | 21 |
| first stage (followers 92, input quad 75, recycling mirrors 64, cascodes and loads 38, common-mode loops 33, bias and trim 21) | 145 |

The terms outside the first stage come to 193 uV, so even a noiseless first stage would leave the row at its limit. The nulling resistors' share goes as gm11 Rz, and Rz near 1/gm11 (attempt 5) cost the phase margin at ff_cold. Cascode compensation into the folding nodes in place of Rz, probed in the design review of the built macro, raised the hold part to 859 uV, because the folding nodes' noise currents then reach the output through Cc. It was not tried here.

