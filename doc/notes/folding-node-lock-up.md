# Folding node lock-up and one-sided slewing

## Failure
At the flip the OTA input sees about 0.65 V of differential kick. The class-AB input then drives more current into one folding node than its sink can take, the folding cascode on that side turns off, and the node charged to about 1.1 V. The cascode stayed off for several nanoseconds after slewing had ended (design review D2). While it was off, the first stage could pull that output down but not up, because its loads boost only weakly. The falling output therefore slewed at about 60 V/us against 110 V/us for the rising one, the output common mode rose by 150 to 200 mV in hold, and it was still 20 to 36 mV off at the end of hold (D3). The figures come from `signoff sim signoff/hamsa.toml step` runs at tt and ss_cold with internal nodes saved, made at that stage of the design.

## Cause
In a recycling folded cascode with class-AB inputs, the sink on a folding node is a mirror of the input device on the other side, whose current falls just as the input current into this node rises. Beyond about twice the quiescent current, no sink can follow. The excess current has nowhere to go but the folding node's capacitance.

## Fix
- An NMOS diode (Mlp, Mln, 6u/0.13u) clamps each folding node. It is off at the quiescent 0.23 V and takes the excess current while slewing, so the node peaks near 0.7 V.
- The clamp current is copied (Mlmp, Mlmn) and mirrored 1:1 into the first-stage output on the same side (Mldp and Mlup, Mldn and Mlun). A cut-off cascode would have had to carry that current in the reverse direction, so the first stage now drives its output both ways while slewing. A 5 uA bleeder on each mirror keeps the clamps' leakage, up to 2 uA when fast and hot, out of o1.
- The FVF shunt devices Mcp and Mcn are narrower and the load-gate coupling capacitors larger, so the class-AB loads swing further.

Attempts on the way, each a `signoff sim ... step` run at tt and ss_cold: a stronger first-stage common-mode loop alone slowed settling to 19.8 ns, because its nonlinear sense pair reacts to the large differential swing of o1. A pull-down copied from the clamp straight to the opposite output slowed settling too, because it kept pulling for as long as the folding node stayed clamped. Low-threshold long-channel clamps let the folding node rise higher (0.85 to 1.0 V).

With the clamp current recycled, the step at ss_cold settles in 11.0 ns and the output common mode peaks 23 to 58 mV from vcm over the corners, in the run named in the README. The step bench prints fold_peak_v, slew_ns, cm_peak_mv and cm_end_mv. The rows cm_peak and cm_end hold the common mode.
