Design review
=============

The plan was reviewed twice before the first circuit, each time on the requirements and the plan alone.
The first review gave ten findings (R1 to R10), the second three more (C1 to C3). The table keeps each
failing case, its severity, the fix, and the test or run in this repository that covers it. Where no test
covers a case yet, the row says so.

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
     - Crossover and margin are sized together. The loop crosses over at 169 to 258 MHz with 61.8 to
       68.8 degrees in the run recorded in doc/cpu_time.rst.
     - ``loop`` and ``step`` at ss_hot and ss_cold. A comparison with a two-pole estimate is not written
       yet.
   * - R3
     - An output reset in phi1 halves the step seen by the hold.
     - serious
     - No output reset. The open-loop OTA still moved on the top-plate kick of the new input, so the
       sampler gained a top-plate shorting switch (doc/notes/top-plate-kick.md).
     - ``step`` prints ``previous_sample_mv``, the output at the 50% point of phi2 against the previous
       sample. It is 21 to 27 mV over the corners, not within the 20 mV the finding asks, and is listed
       in signoff/pending.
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
     - 2:1 mirrors with 0.5 um gates.
     - ``ota_ac`` and ``loop`` at every corner; ``trim`` for the untrimmed offset.
   * - R9
     - Slew current ignored the Miller capacitor.
     - serious
     - Stage 2 carries about 0.6 mA a side into CL + Cc (2.4 pF); at 0.4 mA the step missed at ss_cold
       (doc/notes/stage2-slew-headroom.md).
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
