Design review
=============

The plan was reviewed twice before the first circuit, each time on the requirements and the plan alone.
The first review gave ten findings (R1 to R10), the second three more (C1 to C3). The first circuit was
then reviewed by probing its benches (D1 to D6), and the repaired OTA twice more before it was built into
the macro (E1 to E7, then F1). The built macro was reviewed once more (G1 to G6, and minor findings).
Each table keeps the failing case, its severity, the fix, and the test or run in this repository that
covers it. Where no test covers a case yet, the row says so. Figures named "in the recorded run" come
from the run named in the README.

Plan
----

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - AC benches that hold the top plates through 1 Tohm to a fixed level leave the differential loop
       open at DC, and the trim's half step then drives the outputs to a rail.
     - serious
     - The hold benches close each charge-held node through a fixture in series with a source that
       restores its level. The top-plate fixtures pass the differential output, so the loop is closed at
       DC. Leakage forced 10 to 100 Mohm fixtures in place of 1 Tohm (doc/notes/fixture-leakage.md).
     - ``loop`` and ``cm_loop`` at every corner, each with trim codes 15 and 16, printing the
       operating point (differential output and top plates). ``ota_ac`` has no trim DAC, so the codes do
       not apply there.
   * - R2
     - Settling budgeted as one pole. A two-pole loop at 80 MHz with 55 degrees settles too late.
     - serious
     - Crossover and margin are sized together. The loop crosses over at 99 to 150 MHz with 74 to 83
       degrees in the recorded run, no wider than settling needs (see D4).
     - The model bench takes crossover and margin from ``loop`` at every corner and prints
       ``two_pole_settle_ns``, the settling time of a two-pole loop with that crossover and margin and no
       slew limit, beside the transistors' ``settle_ns``. In the recorded run the two-pole estimate is
       6.0 to 8.9 ns against 7.3 to 12.4 ns on transistors. The difference is slewing, which the model
       adds (row model_agreement).
   * - R3
     - An output reset in phi1 halves the step seen by the hold.
     - serious
     - No output reset. The open-loop OTA still moved on the top-plate kick of the new input, so the
       sampler gained a top-plate shorting switch (doc/notes/top-plate-kick.md).
     - Row previous_sample: ``step`` prints ``previous_sample_mv``, the output at the 50% point of phi2
       against the previous sample, at most 20 mV at every corner. With the OTA and bias generator
       extracted it is 9.4 to 13.2 mV in the recorded run.
   * - R4
     - Load gates on a large resistor start with the loads off, or leave a slow doublet.
     - blocking
     - An hv NMOS on phi1h refreshes each load gate every sampling phase.
     - ``startup`` at every corner with the gates starting at 0 V (core rail first) and at vdd (I/O rail
       first). ``step`` prints the error 20 ns and 45 ns into a long seventh hold.
   * - R5
     - A sign-driven search ends up to a whole step from zero.
     - serious
     - The search ends by comparing the last code with its neighbour. The step is defined at the macro's
       input, and the routine reports the held output minus the sampled input (see C2).
     - tests/test_trim.py (offset 0.49 mV past a code, both ends of the range, a failed simulation);
       ``trim`` prints both candidates' residuals for every sample.
   * - R6
     - The noise budget used 2kT/Cs and ignored the 85 C corner and the fixtures.
     - serious
     - The sampled term is computed from the measured top-plate capacitance and Cs share, at 85 C.
     - ``noise`` at every corner at 85 C prints the sampled term, the hold term, the load-gate term and the
       fixtures' share.
   * - R7
     - The level shifter's weakest point (ss, 0 C, vdd 1.08 V, vddio 3.6 V) was in no corner.
     - serious
     - Pull-downs sized for 2.4 times the cross-coupled PMOS current there.
     - ``step`` at ss_cold with vddio 3.6 V (rows settling_split and sample_hold_split);
       benches/blocks/level_shifter.sp by hand at that point (0.93 ns and 0.97 ns).
   * - R8
     - 3:1 recycling mirrors put their pole too near the crossover.
     - serious
     - 2:1 mirrors with 0.5 um gates, at 4 uA/um since D1.
     - ``ota_ac`` and ``loop`` at every corner; ``trim`` for the untrimmed offset.
   * - R9
     - Slew current ignored the Miller capacitor.
     - serious
     - Stage 2 carries about 0.6 mA a side into CL + Cc (3.2 pF); at 0.4 mA the step missed at ss_cold
       (doc/notes/stage2-slew-headroom.md). The recycled clamp current drives the first stage both ways
       while slewing (D2).
     - ``step`` at ss_hot with the full-scale step; power from ``thd`` at tt.
   * - R10
     - The CI run needed 82 to 114 CPU minutes.
     - serious
     - Short benches, one trim session a sample, parallel runs.
     - doc/cpu_time.rst records each bench's CPU time and the wall time of the CI run.
   * - C1
     - No loop sets the first-stage output common mode, and the coupling from X to the load gates is a
       positive common-mode path in hold.
     - serious
     - Held: it ran away in the first cut (doc/notes/ota-common-mode-runaway.md). The load gates are now
       coupled from the FVF gate nodes, which carry no input common mode, and a first-stage common-mode
       loop makes the first-stage outputs follow cmfb in both phases.
     - ``cm_loop`` breaks the common-mode loop at the OTA outputs, so every common-mode path through the
       outputs is inside the measured loop; ``step`` and ``startup``.
   * - C2
     - The trim bench scales the output offset by Cs/(Cs + Cp), so a macro above 0.5 mV passes.
     - serious
     - Held: the macro has a gain of one, so scripts/trim.py reports held output minus sampled input with
       no capacitor ratio, and the DAC step is sized at the macro's input.
     - tests/test_trim.py; ``trim``.
   * - C3
     - The load gates' sampled kT/C is missing from the noise figure.
     - serious
     - Held: the noise bench measures each gate's capacitance and its gain to the held output and adds
       their kT/C to the figure.
     - ``noise`` prints ``load_gate_uv``.

First circuit
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At tt and 85 C the folding cascodes have 94 mV of vds against a 166 mV vdsat: 67.4 dB of gain,
       21.8 ns of settling and 0.86 mV of held error.
     - blocking
     - vbnc is a copy of the stage-2 NMOS gate voltage plus 0.1 V, and the stage-2 NMOS has 0.13 um
       gates, which lift o1 by about 80 mV (doc/notes/folding-cascode-headroom.md).
     - Rows dc_gain_hot, settling_hot and sample_hold_hot at tt and 85 C, and dc_gain_fast_hot,
       settling_fast_hot and sample_hold_fast_hot at ff, 85 C, vdd 1.08 V; ``make crossings``.
   * - D2
     - While slewing, a folding cascode carries no current for up to 10 ns and its folding node
       charges to 1.02 V.
     - serious
     - NMOS diode clamps on the folding nodes, and their current mirrored into the first-stage output on
       the same side (doc/notes/folding-node-lock-up.md). A cascode still cuts off for 4.5 to 6 ns, but
       the first stage keeps driving its output.
     - ``step`` prints ``fold_peak_v`` and ``slew_ns``; row settling. The model bench compares the
       transistors' settling with a two-pole estimate (R2) and with the model, which adds slewing.
   * - D3
     - The falling output slews at 34 V/us and the rising one at 87 V/us, the output common mode rises by
       186 mV and is 36 mV off at the end of hold; the startup bench never meets a signal.
     - serious
     - The recycled clamp current gives the first stage its pull-up; narrower FVF shunt devices and larger
       load-gate coupling; the CMFB refresh caps equal the sense caps (doc/notes/cmfb-start-residue.md).
     - Rows cm_peak and cm_end on ``step``; ``startup`` with the full-scale alternating input.
   * - D4
     - Hold noise 343 uV at tt and 85 C, with stage 2 and the nulling resistors alone over the 169 uV left
       for the hold part.
     - serious
     - Followers at four times the gm, the nulling resistor halved, Cc 3.2 pF. Four attempts after the
       repair are recorded in doc/notes/hold-noise.md. The row is still missed and listed in
       signoff/pending.
     - ``noise`` at every corner at 85 C prints the total and the shares of its groups
       (scripts/noise_groups.tcl, tests/noise_groups.test).
   * - D5
     - The first-stage common-mode loop has no stability bench.
     - serious
     - The OTA brings the loop's break point out as two ports (cn, cnk), joined above the OTA.
     - ``cm1_loop`` at every corner; row cm1_gain_margin. Its loop gain stays 19 to 20 dB below unity, so it
       never crosses over.
   * - D6
     - The step and thd benches reach their operating point only through the transient fallback.
     - minor
     - The transient benches start in the sampling phase (doc/notes/operating-point-fallback.md).
     - No run log of the recorded run holds "Transient op".

The project's own rows take their limits as follows. cm_peak is at most 100 mV, because the full-scale
rising output (0.8 V) plus that deviation leaves the stage-2 PMOS its vdsat of about 0.18 V at a 1.08 V
core supply. cm_end is at most 20 mV, because the next stage samples the held output on capacitors that
match to about 1%, which turns 20 mV of common mode into 0.2 mV of differential error, a quarter of the
10-bit quantizer's 0.78 mV step. cm1_gain_margin asks for 6 dB of gain margin. A loop whose gain stays
below unity at every frequency cannot oscillate, and 6 dB covers the spread that the corners leave.

Repaired OTA
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - With a single-finger vbcm replica the startup bench never sees the output common mode within
       10 mV of vcm at tt, ss_cold and ff_cold.
     - blocking
     - The replica has four fingers, fed by four copies of Mc, and its width centres the common mode
       over the corners (doc/notes/vbcm-replica.md).
     - Row startup; row cm_end.
   * - E2
     - At ff, 85 C, vdd 1.08 V, vddio 3.0 V the step does not settle and the held error is 0.93 mV.
     - blocking
     - Clamp-current recycling and the headroom of D1.
     - Rows settling_fast_hot, sample_hold_fast_hot and dc_gain_fast_hot.
   * - E3
     - A folding cascode still carries no current for about 10 ns with the clamps alone.
     - serious
     - The clamp current is mirrored into o1 (see D2).
     - ``step`` prints ``fold_peak_v`` and ``slew_ns``.
   * - E4
     - The single 0.14 um2 vbnc replica has 10 mV of threshold sigma, which costs up to 40 mV of cascode
       margin over 30 samples at ff and 85 C.
     - serious
     - Four fingers, 0.57 um2 in all.
     - Not covered by a mismatch run of the cascode margin. ``trim`` runs the whole macro over 20 samples.
   * - E5
     - vbnc recovers from the folding-node kick with a 15 ns time constant.
     - minor
     - A 0.6 pF decoupling capacitor and a 40 uA branch through 2.5 kohm. It now dips by 8 mV and
       recovers in about 6 ns.
     - ``step``.
   * - E6
     - The clamps leak 1 to 2.3 uA each when fast and hot.
     - minor
     - A 5 uA bleeder on each clamp mirror keeps the leakage out of o1 (0.1 uA remains).
     - Rows cm_end and the fast-hot rows.
   * - E7
     - Noise unchanged at about 360 uV.
     - serious
     - See D4.
     - ``noise``.
   * - F1
     - At ff, 85 C, vdd 1.08 V, vddio 3.0 V the output common mode ends each hold 10 to 14 mV below
       vcm, so the startup criterion of 10 mV is never met there. The common mode drifts by about 10 mV between tt and
       that point.
     - serious
     - Closed by the common-mode sense of G2, which keeps the output common mode within 10 mV of vcm there.
     - ``signoff sim signoff/crossings/crossings.toml startup --corner fast_hot_low`` by hand (0.098 us on
       commit ab287f6). The startup bench is not part of ``make crossings``.

The second review also found the folding cascodes 60 mV above vdsat at ff, 85 C and 1.08 V, short of the
100 mV that D1 aims for, with every row met there; this is listed in signoff/pending too.

Built macro
-----------

The macro with the OTA and the bias generator drawn was reviewed by a clean-clone CI run, by probes at
single corners and by one reading of the netlists, the drawing script and the benches. The figures of the
failing cases come from that review's runs on commit 157cd91.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The trim DAC's step was a fixed copy of ibias while the input stage's gm falls with temperature, so
       the input-referred step was 0.481, 0.513 and 0.584 mV at 0, 27 and 85 C. A die at +3.9 mV before
       trim, held at its 27 C code, read +0.379 mV at 0 C and -0.885 mV at 85 C.
     - serious
     - The unit current is the difference current of a PMOS replica of the input devices (0.4 um length,
       2.5 uA/um) driven by a 56 mV gate difference, two thirds of it across rhigh, so the step follows the
       input stage's gm: 0.500, 0.501 and 0.499 mV at 0, 27 and 85 C on the nominal die (probe decks on
       commit 94dd584, doc/notes/trim-temperature.md). The step now moves with the core supply, 0.47 to 0.53 mV from
       1.08 to 1.32 V, which is listed in signoff/pending.
     - ``trim`` holds the code found at 27 C on the same die at 0 and 85 C (signoff's header for the sample
       with only ``.temp`` changed). Rows offset_trimmed_cold and offset_trimmed_hot, at most 0.5 mV in
       magnitude for every one of CI's 20 samples.
   * - G2
     - The output common mode rested on 2u/0.13u sense and reference pairs and a 5.5u/0.13u vbcm replica.
       Over 20 mismatch samples at tt it was 0.4 to 31.8 mV off vcm, against cm_end's 20 mV, and at ff,
       85 C, vdd 1.08 V, vddio 3.0 V it ended each hold 16.6 mV off, so startup never settled there (F1).
     - serious
     - The first stage senses its common mode with a tail-coupled quad in weak inversion (Ms 18u/0.5u,
       Mr 6u/0.5u, 55 uA tail) and a 1:3 reference mirror, which keeps the first-stage loop about 10.6 dB
       below unity. The vbcm replica is 9.6u/0.13u at 80 uA. The spread is 6.3 mV rms at tt by the kit's
       mismatch parameters (sensitivity sweep on commit ab287f6, doc/notes/common-mode-mismatch.md). This also closes F1.
     - Row cm_error_mismatch: ``cm_error`` prints the output common-mode error at the operating point of
       the hold configuration, at most 20 mV for each of 20 samples at tt. Rows cm1_gain_margin, cm_end
       and startup at every corner; startup at the fast_hot_low crossing by hand (0.098 us).
   * - G3
     - In the extracted OTA, inn carried 37.0 fF of wiring and inp 28.7 fF, 20.0 and 10.8 fF of it to
       vdd, and the sampler's six-finger top-plate short put about 2 fF more junction on topn. In hold the
       output common mode, which the top plates follow through Cs, came out differential at -44 to -46 dB,
       and vdd at -42 to -44 dB.
     - serious
     - Mirrored nets are drawn as mirror images, and pairs that cannot be get the same neighbours: the quad
       lanes run to both ends, the second quad row holds the partner units, risers sit at the outer ends,
       and crossing tracks run between supply tracks. Every pair of the extracted OTA agrees within 0.3 fF (``signoff extract`` on commit 903274a).
       The top-plate short has five fingers (doc/notes/input-asymmetry.md).
     - Rows cm_to_diff (at most -61 dB), vdd_rejection (at most -62 dB) and vddio_rejection (at most
       -70 dB) of ``rejection`` at every corner, derived below.
   * - G4
     - The trim bench started cmfb at 0.45 V against its steady 0.52 V and read in the second hold, with
       the output common mode still 12.4 mV off. The nominal die read 0.309 mV there and 0.216 mV settled.
     - serious
     - cmfb starts at vbcm through the step bench's start-up fixture. The nominal die reads 0.215 mV, and
       0.212 mV one period later (commit 92f73ee) (doc/notes/trim-bench-start.md).
     - ``trim`` runs the found code one period longer and prints ``read_drift_mv``. Row trim_read_drift, at
       most 0.02 mV in magnitude for every sample.
   * - G5
     - After slewing the transistors overshot by 30 to 53 mV with a tail slower than the loop's own, while
       the two-pole model cannot overshoot, so model_agreement read 9.98% at tt against 10%. Each clamp
       mirror's dp2 recovered through a 5 uA bleeder with about 2 ns, and its mirror kept injecting into o1
       meanwhile.
     - serious
     - Each clamp mirror's reset is gated by its own folding node, so it holds dp2 at vdd at rest, lets the
       clamp current through while the folding node sits at the clamp, and ends the injection when the node
       leaves it. A wider bleeder and two model extensions were tried first
       (doc/notes/recycled-injection-tail.md). The overshoot from the folding nodes' own return remains.
     - Row model_agreement_close, at most 5% at every corner, beside the locked 10%.
   * - G6
     - On a machine whose python3 is the system one, ``.ci/run`` stopped at pip's
       "externally-managed-environment" while installing pytest.
     - serious
     - ``.ci/run`` makes a virtual environment that sees the site packages and installs pytest, and klayout
       where it is missing, into it. Debian's python3-venv is installed first where the venv module or
       ensurepip is missing.
     - ``env -i PATH=/usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin HOME= bash .ci/run`` on a
       clean clone, as well as with the development machine's own python3 first on PATH.
   * - Minor
     - Minor findings. scripts/trim.py accepted a run whose operating point came through ngspice's
       transient fallback. The startup bench paired the gates at 0 V with the I/O rail first, the reverse of
       R4. ``ota_ac`` did not say that it reads the gain with the load gates held at their bias. The
       first-stage common-mode loop stayed 19 to 20 dB below unity, so it corrected little in hold.
     - minor
     - trim.py fails on a "transient op" line. The startup bench now pairs the gates at 0 V with the core
       rail first and the gates at vdd with the I/O rail first. ``ota_ac`` says in its title and beside its
       fixtures that the load gates sit on vbl through 10 Mohm, which holds them at their bias below about
       25 kHz. The common-mode sense quad of G2 raised the first-stage loop's peak gain to about -11 dB.
     - tests/test_trim.py (a fallback log is refused); ``startup``; row cm1_gain_margin.

The repaired circuits (commit e19699a) were reviewed once more against the specification by runs that
tried to break them: the trim DAC alone over its codes at ten corners and over 20 mismatch draws, the
common-mode loops and ``cm_error`` with 20 samples at every corner and crossing, start-up, the step and
the rejection bench at crossings, the clamp leakage at ff, 85 C and 1.08 V, and the trim search at
ss_hot and ff_cold with the code found at 27 C. No row failed. Three figures came close. At ss, 1.08 V
the step grows by 6 to 9% from 27 to 85 C, and one die trimmed at 27 C held 0.44 mV at 85 C (that corner
has no row). The DAC step now spreads by 6.2% (one sigma) over mismatch against 4.1% before, which at
three sigma low leaves a range of about 6.3 mV. At ss_hot the step bench settles in 11.4 ns against 9.8 ns
before the repair, with the held error unchanged. Start-up at the other crossings, the model bench, noise
and THD were not part of that review.

The rejection rows take their limits from the 10-bit quantizer behind the macro, whose step is 0.78 mV
(0.8 V over 1024). A disturbance must move the held differential output by less than an eighth of that
step, 0.098 mV. The disturbance is 100 mV of output common mode (the cm_peak limit), 120 mV of vdd ripple
and 300 mV of vddio ripple (half of each supply's specified range), so the limits are
20 log10(0.098 mV / disturbance), rounded down to a whole dB: -61, -62 and -70 dB. In hold the inputs are
cut off by the open hv switches, so the common mode that matters is the top plates', which follow the
output common mode through Cs. The bench therefore drives equal currents into both outputs, and vddio
through phi2h, which the level shifter ties to vddio in hold.

The I/O rail's power row (vddio_power, at most 200 uW) takes the share that the plan's revision after the
built macro gives the level shifters and the hv switch gates they drive.

Drawn leaves
------------

Every leaf is now drawn, and the macro's benches simulate all six from their extracted netlists, with the
kit's phase buffers extracted from the kit's own layout. Each new leaf has a configuration of its own
(signoff/sampler.toml, cmfb.toml, trim_dac.toml and level_shifter.toml, of kind analog, on the macro's
four corners), which runs the kit's DRC, LVS and extraction on that cell alone, its block bench on the
extracted cell, and scripts/rule_check.py on its GDS. The leaf rows take their limits from the plan's
budgets:

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Row
     - Limit
     - Reason
   * - sampler_ron_in
     - at most 200 ohm
     - The THD line of the plan's budgets gives the input switch under 200 ohm over the swing. The row
       takes the largest on-resistance from 0.4 to 0.8 V, with the wiring's resistance extracted.
   * - cmfb_injection
     - -10 to 10 mV
     - In the closed loop the output common mode moves by about the cmfb node's own error. The switches'
       charge injection takes half of the 20 mV that cm_end and cm_error_mismatch allow, and the first
       stage and the vbcm replica keep the other half.
   * - trim_dac_step_error, trim_dac_step_error_mismatch
     - at most 0.1 mV
     - The trim line of the plan's budgets allows 0.2 LSB of DNL at the mid-scale carry at three sigma,
       which is 0.1 mV of the 0.5 mV step. The first row holds every step at every corner, the second
       every step of 20 mismatch samples at tt.
   * - level_shifter_delay
     - at most 1.5 ns
     - The plan sizes the level shifter at its weakest point, ss at 0 C with vdd 1.08 V and vddio 3.6 V,
       where its delay must stay under 1.5 ns. Both ends of the vddio range run at every corner, so that
       point is among them.

The macro's configuration takes every drawn cell's capacitance only. With the sampler's wiring
resistance extracted as well, the model's settling at ss_cold fell 10.13% short of the transistors',
against the locked 10%, because the overshoot after slewing of G5 already kept that corner within 1% of
the limit. That case stays open in signoff/pending (doc/notes/model-agreement-sampler-resistance.md).

The failures met while drawing are kept in doc/notes: level-shifter-drain-gap.md, cmfb-bench-start.md,
trim-dac-drawing.md, trim-fold-load.md, sampler-via-endcap.md, sampler-start-of-hold.md and
cmfb-net-name.md.

Model and bias source
---------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - At 85 C the model read 27.7% at tt and 12.5% at ff against 10%, where its two-pole loop rings
       more than the transistors'.
     - serious
     - Three model extensions tried, none within 10% at every corner
       (doc/notes/model-settling-bias-source.md).
     - Rows model_agreement_pin_bias, model_agreement_hot.
