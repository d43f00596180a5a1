# Model settling at ff_cold and the bias source

## Failure
The macro benches feed ibias as 10 uA with 1 Mohm to ground. At ff_cold the pin sits near 0.38 V, so about 9.6 uA reaches it, not the 10 uA of the datasheet's pin table. With the whole 10 uA into the pin (gleak = 0, row model_agreement_pin_bias) the model bench at ff_cold read 9.82% against the specification's 10%: transistors 8.05 ns, model 8.84 ns. With the 1 Mohm source it read 7.25% (transistors 8.76 ns, model 9.40 ns). The other corners read 2.0 to 4.3% with the pin source and 0.002 to 9.12% with the 1 Mohm source. Each figure is from `signoff sim signoff/hamsa.toml model --corner C`, with `--at gleak=0` for the pin source, on the benches of commit 53bb3ba.

At the crossing of ff, 85 C, 1.32 V and 3.6 V (`make crossings` on 53bb3ba) the model bench missed the 10%: 11.78% with the 1 Mohm source (transistors 10.98 ns, model 12.27 ns) and 12.46% with the pin source (10.66 ns, 11.99 ns). At tt and 85 C, where the project's settling_hot row runs, it read 27.70% with the 1 Mohm source (transistors 9.69 ns, model 12.38 ns) and 4.52% with the pin source (9.50 ns, 9.93 ns), from `signoff sim signoff/hamsa.toml model --corner tt` on commit ad28bdb, where a row's 85 C points join the call. Both hot cases are kept as the row model_agreement_hot, at tt and ff_cold at 85 C with both sources.

## Cause
Both settling times at ff_cold end on a sub-millivolt lobe, so neither moves smoothly with the bias.

- The transistors overshoot by 50 to 56 mV after slewing and then undershoot the final value by 0.8 mV with the 1 Mohm source and by about 0.3 mV with the pin source. A falling step holds 0.56 to 0.58 mV short of the sample, which leaves only 0.22 to 0.24 mV of the 0.8 mV band on that side. The undershoot therefore decides the falling steps (8.05 to 8.76 ns), while the rising steps settle in 6.94 to 7.05 ns. A 4% change of bias current moves the transistors' figure by 0.7 ns.
- The model overshoots by only 12 to 16 mV, because it leaves slewing about 0.3 V before the end. Its two-pole loop then rings, and its figure is set by where the ring's undershoot falls: 8.84 ns at 67.4 deg of margin, 9.40 ns at 66.7 deg.
- At the crossing the margin is 63.8 deg. The model overshoots by 28 mV against the transistors' 33 mV, but its ring then undershoots the sample by 2.0 mV where the transistors' undershoot reaches 1.4 mV, so the model settles 1.3 ns late.
- At tt and 85 C the model's falling step rings to 0.82 mV below the sample 12 ns into hold, 0.02 mV outside the band. Its figure therefore jumps from 9.93 to 12.38 ns between the parameters of the two bias sources (68.7 and 67.9 deg), while the transistors' moves by 0.19 ns.

Runs made for this note show why the model cannot simply carry what the transistors do. Each is the model bench's step deck with only the named change.
- With inputs of plus and minus 40 mV (no slewing) the transistors' closed loop overshoots 0.1% at tt and not at all at ss_hot and ss_cold, where a tail of about 1 ns ends the settling. The two-pole loop built from the same corner's crossover and phase margin overshoots 1.4% at tt. The loop gain's crossover and margin do not fix the closed loop's step response.
- With inputs of plus and minus 0.2 V the overshoot after slewing is 1.6 to 12 mV, against 30 to 56 mV at full scale (ss_hot 2 to 3 against 5 to 7 mV). The clamp recycling acts on large steps only, so a smaller run of its own cannot stand in for the full-scale recovery.
- The kick bench (benches/model_slew.sp) overshoots differently in its two directions (52 and 29 mV at tt, 59 and 21 mV at ss_cold), while the step's two directions agree within 2 mV. The kick moves the outputs between 0 and -0.8 V instead of between plus and minus 0.4 V.

## Attempts
Each model was transcribed in Python and run over the step bench's sequence against the transistor waveforms of the runs above, at the four corners, the crossing and tt at 85 C, each with both bias sources. Every new parameter came from a transistor run of its own, and none was set from a step's settling time. None was put into model/hamsa.sv. The worst error over the eight cases at the corners is given first, then the two at the crossing and the two at tt and 85 C.

1. Natural frequency and damping of the hold loop fitted to the transistors' response to the plus and minus 40 mV steps, in place of crossover and phase margin. Worst 26.2% (tt, 1 Mohm), 20.6 to 24.2% at ff_cold and 0.8 to 8.3% elsewhere. With a closed loop that no longer rings, the model lacks the overshoot after slewing and settles about 2 ns early at tt and ff_cold. At the crossing, 6.9 and 3.7%, at tt and 85 C 3.6 and 9.0%.
2. Attempt 1, with slewing that goes on for a time trec after the linear loop would leave it. trec (0.88 to 1.35 ns) was set so that the model's overshoot in the kick bench's sequence equals the transistors'. Worst 18.1% (ss_hot), with 0.9 and 3.3% at ff_cold but 11.6 to 13.2% at tt. At the crossing, 3.7 and 1.2%, at tt and 85 C 12.3 and 9.4%.
3. The present two-pole loop, plus a recycled current that carries part of the slew rate and decays once slewing ends. Its share came from the kick bench's slope where the output crosses its final value (0.05 to 0.67 of the slew rate), and its time constant from the kick's tail (0.31 to 2.15 ns). Worst 56.2% (ss_cold), 6.9 to 20.5% elsewhere. At the crossing, 11.7 and 13.0%, at tt and 85 C 35.9 and 31.3%.

Two variants were run the same way. Attempt 2 with trec set by the kick bench's slope where the output crosses its final value, instead of its overshoot, reached 24.2% at ss_cold. The present loop's integrator with the damping of the small-step response reached 20.6% at tt.

The present model's worst case is 9.82% at the corners, 12.46% at the crossing and 27.70% at tt and 85 C. Attempt 2 comes closest at the crossing and at ff_cold, but reads 18.1% at ss_hot, where the transistors' overshoot is only 5 to 7 mV. No model tried stays within 10% at all four corners with both bias sources except the present one.

## Result
The model stays as it is. Both 10% rows at the corners (model_agreement and model_agreement_pin_bias) are met, and model_agreement_hot at 85 C is missed and listed in signoff/pending with the figures above. Its agreement rests on its early, soft exit from slewing standing in for the transistors' later exit, overshoot and recovery. The full-scale recovery is seen only in a full-scale step, and its last 0.1% at ff_cold is a sub-millivolt lobe of the transistors themselves, as the model's is at tt and 85 C. model_agreement_close (5%) stays in signoff/pending with these figures, and the datasheet's Model section says so. The CI run named in the README gives the figures of the design as it stands.
