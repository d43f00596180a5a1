HAMSA sample-and-hold
=====================

HAMSA is a fully differential flip-around sample-and-hold hard macro for 20 MS/s on IHP SG13G2, the
front end of a column-readout ADC. Each side samples its input on a 1 pF MIM capacitor with bottom-plate
sampling. In hold the capacitor is flipped around a two-stage OTA, so the gain is one and the held value
does not depend on the capacitor's value. The OTA's first stage is a class-AB recycling folded cascode
whose PMOS loads are driven by flipped voltage followers, and a Miller-compensated common-source stage
follows. A switched-capacitor loop sets the output common mode to vcm, and a 5-bit current DAC at the
folding nodes trims the offset. The core runs on 1.2 V thin-oxide devices. The switches that carry
signal are thick-oxide NMOS whose gates swing to the 3.3 V I/O rail through level shifters.

Block diagram
-------------

.. code-block:: text

    phi1, phi2 --> kit buffers --> level_shifter --> phi1h, phi2h (vddio)
    phi1a ------> kit buffer ---------------------> phi1a_b (vdd)

    vinp --[hv phi1h]--+-- Cs 1 pF --+-- topp --> +-------+       +--------+
                       |             |            | FVF   |--o1-->| Miller |--+--> voutp (1 pF)
                       |   [lv phi1a_b] vcmi      | RFC   |       | CS     |  |
                       +--[hv phi2h]-- voutp      | stage |--o1-->| stage  |--+--> voutn (1 pF)
    vinn -- mirror image on the n side -- topn --> +-------+       +--------+  |
                                                     ^ foldp/foldn    ^ vbp2   |
                          trim0..4 --> trim_dac -----+                |        |
                          ibias ----> bias --> vb*, vcmi, vbcm -------+        |
                          cmfb (switched capacitor) <--------------------------+

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Domain
     - Function
   * - vinp, vinn
     - analog
     - Input. Common mode 0.6 V, full scale 0.8 Vpp differential. Drive through 50 ohm or less a side.
   * - voutp, voutn
     - analog
     - Held output. Common mode vcm, 1 pF load a side. The output keeps the previous sample through the
       sampling phase and is valid at the end of phi2.
   * - vcm
     - analog
     - Common-mode reference, 0.6 V.
   * - ibias
     - analog
     - Bias current, 10 uA into the pin.
   * - phi1, phi1a, phi2
     - vdd CMOS
     - Sampling phase, advanced sampling phase, hold phase.
   * - trim0 to trim4
     - vdd CMOS
     - Offset trim code, static, trim4 the most significant bit. A higher code raises voutp - voutn.
   * - vdd, vddio, vss
     - supply
     - 1.2 V core, 3.3 V level-shifter rail, ground.

Phases and timing
-----------------

The phases are applied at vdd levels with edges of 0.1 ns or faster. One period is 50 ns. The sampling
instant is the fall of phi1a, which opens a thin-oxide switch at the virtual ground, so the instant does
not depend on the input. phi1 falls 1 ns later and opens the input switch. phi2 rises 3 ns after that and
joins each bottom plate to its output. The next stage samples the output when phi2 falls.

.. code-block:: text

    ns        0                     22  26                    48
    phi1      _/~~~~~~~~~~~~~~~~~~~~~\___________________________/~~~~
    phi1a     _/~~~~~~~~~~~~~~~~~~~~\____________________________/~~~~
    phi2      __________________________/~~~~~~~~~~~~~~~~~~~~~\_______
    voutp-n   ==========================X///////////==================
                previous sample          settling    held

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Interval
     - Value
     - Note
   * - Period
     - 50 ns
     - 20 MS/s
   * - phi1a high
     - 1 to 22 ns
     - top plates reset to vcmi; the sample is taken at its fall
   * - phi1 high
     - 1 to 23 ns
     - falls 1 ns after phi1a
   * - phi2 high
     - 26 to 48 ns
     - starts 3 ns after phi1 falls, 22 ns wide
   * - Settling to 0.1% of a 0.8 V step
     - 20 ns at most
     - from the 50% point of phi2 at the pin, level shifter delay included

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - Minimum
     - Typical
     - Maximum
   * - vdd
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - vddio
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - Temperature
     - 0 C
     - 27 C
     - 85 C
   * - Sampling rate
     -
     - 20 MS/s
     -
   * - Load, each output
     -
     - 1 pF
     -
   * - ibias
     -
     - 10 uA
     -

The signoff corners are tt (1.2 V, 3.3 V, 27 C), ss_hot (1.08 V, 3.0 V, 85 C), ss_cold (1.08 V, 3.0 V,
0 C) and ff_cold (1.32 V, 3.6 V, 0 C). The slow corners take the passives at their worst case and the fast
corner at their best case. The step bench also runs at ss_cold with vddio at 3.6 V, and the project's own
rows add tt at 85 C and ff at 85 C with vdd 1.08 V and vddio 3.0 V. The crossings of the ranges that no
corner holds are run outside CI and recorded in doc/crossings.rst.

Characteristics
---------------

The table is signoff's spec/table.md from ``bash .ci/run`` on a clean clone of commit 702a581
(2026-12-26), with an empty HOME and the system's python3. Each row is the worst over the corners named in
Operating conditions. Every bench holds only drawn cells: the six leaves are simulated from their
extracted netlists (capacitance only) and the kit's phase buffers from the kit's own layout, so every
status is signoff's "met" or "missed" on the extracted netlists. The model rows compare the model with
those transistors. They feed ibias as the macro benches do, 10 uA beside 1 Mohm, except where the point
says gleak=0, which is the whole 10 uA into the pin (gleak=1e-06 is the 1 Mohm source again). The rows
after the noise, power and model rows are the project's own, derived in doc/design_review.rst. Every row
is met but three, all open in signoff/pending: the sampled noise, which is out of reach with the
specified topology within 3.5 mW, the model's agreement within 5% (met at tt and ss_hot, 9.1% at ss_cold
and 7.3% at ff_cold), and the model's agreement at 85 C (27.7% at tt with the 1 Mohm source, 4.5% with
the whole 10 uA into the pin, and 11.8% and 12.5% at ff for the two sources). The offset before trim,
a stretch row that gates nothing, is met by CI's 20 samples.

.. list-table::
   :header-rows: 1
   :widths: 34 12 10 6 14 24

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Status
   * - OTA DC gain, differential, open loop
     - at least 70
     - 73.376
     - dB
     - ss_hot
     - met
   * - Phase margin of the hold configuration, 1 pF a side
     - at least 55
     - 66.665
     - deg
     - ff_cold
     - met
   * - 0.8 V differential step to 0.1% of its ideal value, from the start of hold
     - at most 20
     - 11.682
     - ns
     - ss_hot
     - met
   * - Held value against the sampled input at the end of hold, typical
     - at most 0.8
     - 0.5647
     - mV
     - tt
     - met
   * - Held value against the sampled input at the end of hold
     - at most 0.8
     - 0.7206
     - mV
     - ss_hot
     - met
   * - 0.8 V differential step to 0.1%, slow and cold with vdd 1.08 V and vddio 3.6 V
     - at most 20
     - 11.422
     - ns
     - ss_cold vddio=3.6
     - met
   * - Held value against the sampled input, slow and cold with vdd 1.08 V and vddio 3.6 V
     - at most 0.8
     - 0.5008
     - mV
     - ss_cold vddio=3.6
     - met
   * - Input offset after the trim search, every mismatch sample, typical
     - at most 0.5
     - 0.24893
     - mV
     - tt sample 16
     - met
   * - Input offset before trim, mean plus and minus three sigma, typical
     - at least -4, at most 4
     - -3.572
     - mV
     - tt, 3sigma of 20 samples
     - met (stretch)
   * - THD of the held samples, 0.8 Vpp differential sine near 1 MHz, coherent
     - at most -60
     - -105.27
     - dBc
     - ss_cold
     - met
   * - Sampled noise in hold, rms differential, at 85 C: OTA part from .noise plus kT/C
     - at most 200
     - 255.04
     - uV
     - ff_cold temp=85
     - missed
   * - Power from both rails while sampling the THD sine at 20 MS/s
     - at most 3.5
     - 2.7253
     - mW
     - tt
     - met
   * - Model's settling time to 0.1% against the transistors', same corner
     - at most 10
     - 9.1238
     - %
     - ss_cold
     - met
   * - Phase margin of the common-mode loop in hold
     - at least 45
     - 84.249
     - deg
     - ff_cold
     - met
   * - From the end of the supply ramp until the output common mode stays within 10 mV of vcm
     - at most 2
     - 0.0979
     - us
     - ss_hot
     - met
   * - OTA DC gain, typical at 85 C
     - at least 70
     - 72.991
     - dB
     - tt temp=85
     - met
   * - 0.8 V differential step to 0.1%, typical at 85 C
     - at most 20
     - 9.6948
     - ns
     - tt temp=85
     - met
   * - Held value against the sampled input, typical at 85 C
     - at most 0.8
     - 0.6241
     - mV
     - tt temp=85
     - met
   * - OTA DC gain, fast at 85 C with vdd 1.08 V
     - at least 70
     - 71.013
     - dB
     - ff_cold temp=85 vdd=1.08
     - met
   * - 0.8 V differential step to 0.1%, fast at 85 C with vdd 1.08 V and vddio 3.0 V
     - at most 20
     - 12.879
     - ns
     - ff_cold temp=85 vdd=1.08 vddio=3.0
     - met
   * - Held value against the sampled input, fast at 85 C with vdd 1.08 V and vddio 3.0 V
     - at most 0.8
     - 0.7269
     - mV
     - ff_cold temp=85 vdd=1.08 vddio=3.0
     - met
   * - Peak output common-mode deviation from vcm during the hold of a 0.8 V step
     - at most 100
     - 64.059
     - mV
     - ss_cold
     - met
   * - Output common-mode error at the end of hold
     - at most 20
     - 7.7943
     - mV
     - ss_cold
     - met
   * - Largest loop gain of the first-stage common-mode loop in hold; below 0 dB it cannot oscillate
     - at most -6
     - -10.599
     - dB
     - ff_cold
     - met
   * - Output at the 50% point of phi2 against the previous sample
     - at most 20
     - 15.918
     - mV
     - ff_cold
     - met
   * - Power from vddio while stepping at 20 MS/s, level shifters and hv switch gates
     - at most 200
     - 136.24
     - uW
     - ff_cold
     - met
   * - Model's settling time to 0.1% against the transistors', same corner, within half the specification's margin
     - at most 5
     - 9.1238
     - %
     - ss_cold
     - missed
   * - Model's settling time to 0.1% against the transistors', same corner, ibias an ideal 10 uA into the pin
     - at most 10
     - 9.816
     - %
     - ff_cold gleak=0
     - met
   * - Model's settling time to 0.1% against the transistors', typical and fast at 85 C, both bias sources
     - at most 10
     - 27.698
     - %
     - tt gleak=1e-06 temp=85
     - missed
   * - Differential output per output common mode in hold, 1 MHz; 100 mV gives under 1/8 of a 10-bit step
     - at most -61
     - -85.376
     - dB
     - ss_hot
     - met
   * - Differential output per vdd ripple in hold, 1 MHz; 120 mV gives under 1/8 of a 10-bit step
     - at most -62
     - -74.283
     - dB
     - ss_cold
     - met
   * - Differential output per vddio ripple in hold, 1 MHz; 300 mV gives under 1/8 of a 10-bit step
     - at most -70
     - -116.84
     - dB
     - ff_cold
     - met
   * - Output common-mode error at the operating point of the hold configuration, every mismatch sample, typical
     - at most 20
     - 10.944
     - mV
     - tt sample 8
     - met
   * - Input offset at 0 C with the code found at 27 C, every mismatch sample, typical
     - at least -0.5, at most 0.5
     - 0.27549
     - mV
     - tt sample 16
     - met
   * - Input offset at 85 C with the code found at 27 C, every mismatch sample, typical
     - at least -0.5, at most 0.5
     - 0.34943
     - mV
     - tt sample 4
     - met
   * - Change of the trimmed offset when read one period later, every mismatch sample, typical
     - at least -0.02, at most 0.02
     - -0.0065666
     - mV
     - tt sample 3
     - met

Curves
------

The curves are drawn by ``make plots`` (doc/plots/plots.tcl and the gnuplot files beside it) from the
same benches as CI uses. They were drawn before the sampler, the CMFB, the trim DAC and the level
shifters were drawn, with only the OTA and the bias generator extracted, and were not redrawn since. The
figures that the plots show are in doc/plots/figures.txt, which names the run.

.. figure:: step_response.png

   Differential output over holds 3 to 5 of the step bench at tt, ss_hot and ss_cold, and its error
   against the sampled input with the 0.8 mV band of the settling row.

.. figure:: loop_gain.png

   Loop gain of the hold configuration, broken at the OTA outputs, at tt and ss_hot, with the crossover
   marked.

.. figure:: output_noise.png

   Output noise density in hold at tt and 85 C, from ``.noise`` with the bench fixtures silent. The
   sampled noise row adds the kT/C term of the sampling phase to its integral.

.. figure:: held_spectrum.png

   Spectrum of the 64 held samples of the THD bench at tt, a 0.9375 MHz sine of 0.8 Vpp differential.
   The bin at DC is the held offset at code 16.

.. figure:: trim_transfer.png

   Held output offset against the trim code at tt, with zero differential input.

.. figure:: ota_layout.png

   OTA layout, 96.0 x 131.2 um (doc/layout_picture.py).

.. figure:: leaves_layout.png

   Sampler, trim DAC, CMFB and level shifter, side by side at one scale (doc/layout_picture.py).

Model
-----

model/hamsa.sv is a real-number SystemVerilog model of the macro with the macro's pins. It tracks the
differential input while phi1 and phi1a are high and holds it at the fall of phi1a. A time of delay_ns
after phi2 rises, the hold loop closes. The loop is an integrator of unity frequency w_u followed by a
second pole p_2, chosen so that the loop gain w_u/s * p_2/(s + p_2) crosses over at crossover_mhz with
phase_margin_deg of margin:

.. code-block:: text

    p_2 = w_c tan(PM)        w_u = w_c / sin(PM)        w_c = 2 pi crossover_mhz

    target = gain * sample + (offset_mv + trim_step_mv * (code - 16)) * 1e-3
    dz/dt  = w_u (target - y), limited to +slew_rise_v_per_us and -slew_fall_v_per_us
    dy/dt  = p_2 (z - y)

Here y is voutp - voutn. The loop opens delay_ns after phi2 falls and y then holds, so the output keeps
the previous sample through the next sampling phase. The outputs are vcm + y/2 and vcm - y/2. An unknown
phase or trim bit makes both outputs NaN, and with vdd below 1.0 V, vddio below 2.5 V or no bias current
the outputs sit at vcm. The model runs at a fixed time step, 1 ps by default.

The model bench (``model``, a command bench of signoff/hamsa.toml, scripts/model_bench.tcl) takes the
parameters at each corner from three runs of its own on the transistors, runs the transistors' step
bench itself, and runs the model in Icarus through the same step sequence:

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Parameter
     - Taken from
   * - crossover_mhz, phase_margin_deg
     - the hold loop's gain, benches/loop.sp
   * - slew_rise_v_per_us, slew_fall_v_per_us
     - the hold configuration after a charge step that kicks each top plate by about 0.5 V, the 20% to
       80% slope of the 0.8 V differential transition each way (benches/model_slew.sp)
   * - gain, offset_mv
     - held values at +0.4 and -0.4 V differential input, second hold of each (benches/model_static.sp)
   * - trim_step_mv
     - held value at code 16 less that at code 15, same input
   * - delay_ns
     - from the 50% point of phi2 at the pin to phi2h at half of vddio

The settling time of both is measured as the step bench measures it, from the 50% point of phi2 to the
last time in holds 3 to 5 that the output is 0.8 mV or more from the sampled input. The bench also
prints the settling time of the same two-pole loop without a slew limit (two_pole_settle_ns).

The model bench's figures in the same CI run. The parameters and the first settling rows are those with
the macro benches' bias source, 10 uA beside 1 Mohm. The last three rows repeat the comparison with the
whole 10 uA into the pin, where each parameter is taken again at that bias (crossover 2.1 to 2.9% higher,
phase margin 0.75 to 1.03 deg more):

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - crossover_mhz
     - 118.67
     - 92.91
     - 114.53
     - 141.16
   * - phase_margin_deg
     - 70.1
     - 72.0
     - 75.5
     - 66.7
   * - slew_rise_v_per_us
     - 224.3
     - 153.6
     - 168.2
     - 286.5
   * - slew_fall_v_per_us
     - 206.0
     - 145.7
     - 141.7
     - 263.2
   * - gain
     - 0.999505
     - 0.999246
     - 0.999449
     - 0.999619
   * - offset_mv
     - 0.260
     - 0.233
     - 0.225
     - 0.285
   * - trim_step_mv
     - 0.520
     - 0.466
     - 0.450
     - 0.571
   * - delay_ns
     - 0.663
     - 1.026
     - 0.920
     - 0.486
   * - Settling, transistors, ns
     - 8.98
     - 11.68
     - 11.43
     - 8.76
   * - Settling, model, ns
     - 8.98
     - 11.58
     - 10.39
     - 9.40
   * - Settling, two poles without slew limit, ns
     - 7.36
     - 9.29
     - 7.05
     - 8.26
   * - settle_error_pct (model_agreement)
     - 0.002
     - 0.87
     - 9.12
     - 7.25
   * - Settling, transistors, ns, 10 uA into the pin
     - 8.86
     - 11.14
     - 11.15
     - 8.05
   * - Settling, model, ns, 10 uA into the pin
     - 8.68
     - 10.74
     - 10.68
     - 8.84
   * - settle_error_pct (model_agreement_pin_bias)
     - 2.02
     - 3.61
     - 4.25
     - 9.82

The model's settling agrees with the transistors' through two errors that offset each other. The
transistors slew until the output is close to its final value, overshoot by 30 to 56 mV (5 to 7 mV at
ss_hot) and recover. The model leaves slewing about 0.25 V before the end and lands softly, with an
overshoot of its own of at most 16 mV at the corners. At tt and ss_hot the two settling times lie within
4% of each other. At ss_cold and ff_cold they lie up to 9.8% apart, within the specification's 10% but
not within the project's 5% (row model_agreement_close, listed in signoff/pending). At ff_cold both
figures end on a sub-millivolt lobe. The transistors' falling steps end on an undershoot after the
overshoot, which their 0.56 mV held error puts just outside the band, and the model ends on the ring of
its two-pole loop. A 4% change of bias current moves the transistors' figure there by 0.7 ns, so the
model rows are judged with both bias sources: 10 uA beside 1 Mohm, as the macro benches feed ibias (about
9.6 uA reach the pin at ff_cold), and the whole 10 uA into the pin (row model_agreement_pin_bias). At 85
C the model misses the specification's 10%, because its two-pole loop rings more than the transistors'
closed loop: at ff with 1.32 V and 3.6 V by 11.8% and 12.5% for the two sources, and at tt by 27.7% with
the 1 Mohm source, where its falling step ends 0.02 mV outside the band (4.5% with the whole 10 uA into
the pin). These cases are the row model_agreement_hot, listed in signoff/pending. Three extensions of the
model that follow the recovery after slewing were tried, and none stayed within 10% at the four corners
as the present model does (doc/notes/model-settling-bias-source.md). With the sampler's wiring resistance
extracted as well, ss_cold reached 10.13% (doc/notes/model-agreement-sampler-resistance.md). The model
has no static nonlinearity, no noise and no charge injection, and its trim steps are exactly equal.

The self-checking testbench model/hamsa_tb.sv runs in ``make test``. It checks that both outputs are
defined from time zero, that each held value lies within the gain error of its sample, that codes 15 and
17 move the output by one trim step each way with the documented sign, that a slower rising slew gives a
slower rising step, that a small step follows the two-pole response, that an unknown trim bit gives an
undefined output, and that the outputs sit at vcm without bias current. tests/model_mutants.test applies
four deliberate bugs to copies of the model (gain sign, trim sign, NaN at the start, slew limits
swapped), and the testbench must fail on each.

Two records too long for CI use the model: the trim search over 1000 offsets drawn from the measured
untrimmed spread, and long coherent spectra. ``make model-runs`` writes them into doc/model_runs.rst.

Offset trim
-----------

The trim DAC adds a differential current at the folding nodes in 32 steps. Its unit current is made by
a replica of the input devices at their current density, driven by a fixed gate difference, so the step
follows the input stage's gm. On the nominal die at tt one code moves the held output by 0.500 mV at
0 C, 0.501 mV at 27 C and 0.499 mV at 85 C (probe decks on the trim bench, commit 94dd584), so codes 0
to 31 span about -7.75 to +7.75 mV around the offset at code 16, and a code found at one temperature
keeps its correction at another. doc/notes/trim-temperature.md gives the design.

The production routine is scripts/trim.py. It holds the differential input at zero, sets a code on the
trim pins, lets the macro run two periods, and reads the held output less the sampled input, which is
the output offset at that code. A successive approximation from the most significant bit keeps a bit
when the offset at the trial code is zero or below, so it ends at the highest code whose offset is not
above zero. The routine then measures the next code up and keeps whichever of the two has the smaller
offset, so the residual is at most half a step plus the DAC's differential nonlinearity. It takes five
trials and the neighbour, five or six measurements in all, since the neighbour may already be one of
the trials. An offset beyond the range ends at code
0 or 31 and its residual is reported as it is.

On a tester, vinp and vinn are tied to vcm, the phases run at 20 MS/s and each trial's offset is the
average of the held output over many periods, because the sampled noise is about 0.24 mV rms. The code
is then written to the trim pins and kept there. In simulation (the ``trim`` bench) the routine then
reruns the found code one period longer and prints the change of the reading (read_drift_mv), and runs
the same die, through a copy of signoff's header that differs only in its ``.temp`` line, at 0 C and
85 C with that code (offset_cold_mv, offset_hot_mv). A reply from ngspice that shows its transient
operating point fails the run. One mismatch sample takes about 205 s of CPU time (two samples at tt,
commit e19699a).

The macro is trimmed once at 27 C, at the supply it will run from, and the code is kept over the
temperature range. Over CI's 20 mismatch samples at tt (CI run of 7c28f3f) the residual after trim is at
most 0.249 mV at 27 C, and with the same code the offset lies between -0.274 and 0.275 mV at 0 C and
between -0.246 and 0.349 mV at 85 C. One period later the reading moves by at most 0.0066 mV. The step
moves with the core supply (see What is not verified), so a macro trimmed at 1.2 V and run at 1.08 V
or 1.32 V keeps up to 6% of its correction as error.

Power
-----

The power row measures both rails while the THD sine is sampled at 20 MS/s at tt. The step bench also
prints the power drawn from vddio at every corner, which the two level shifters and the hv switch gates
that they drive take (row vddio_power, at most the plan's 0.2 mW share). The figures are in the
characteristics table.

Layout
------

Every leaf is drawn by a Magic Tcl script of its own in layout/ from the kit's device generators, and
every bench of the macro simulates the six cells from their extracted netlists, with the kit's phase
buffers extracted from the kit's layout. Each cell passes the kit's DRC with no error and matches its
schematic in LVS. The wiring between the blocks is still an estimate in the hand-written top level.

.. list-table::
   :header-rows: 1
   :widths: 16 18 12 54

   * - Cell
     - Size
     - Area
     - Arrangement
   * - ota
     - 96.0 x 131.2 um
     - 12,595 um2
     - Input quad and followers as 32 single-finger units in common centroid between dummies, 1:2
       recycling mirrors interdigitated, the common-mode sense and reference devices across the axis, the
       two halves mirror images
   * - bias
     - 46.4 x 40.2 um
     - 1,865 um2
     - One NMOS and one PMOS row under the decoupling caps
   * - sampler
     - 60.0 x 47.4 um
     - 2,844 um2
     - Two mirrored sides, Cs with its top plate toward the OTA, the top-plate short on the axis, each
       input coupled to the other side's bottom plate as much as to its own
   * - trim_dac
     - 86.0 x 56.2 um
     - 4,833 um2
     - 55 units of 2u/4u in one array inside dummies, every bit centred on the array, mirrored
       steering switches
   * - cmfb
     - 24.4 x 29.0 um
     - 708 um2
     - The four capacitors in one 2 x 2 group, the switches in one mirrored row
   * - level_shifter
     - 16.6 x 17.25 um
     - 286 um2
     - Latch pair and pull-downs mirrored, the lv inverter in its own well; used twice

The wiring of every mirrored pair of nets is drawn as a mirror image or with the same neighbours, so the
pairs of the extracted OTA agree within 0.3 fF (doc/notes/input-asymmetry.md).

Planted faults
--------------

Each planted fault is a patch applied to a copy of the design, and signoff must find the row that it
names missed.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Fault
     - Slip
     - Caught by
   * - cmfb_polarity
     - The common-mode sense and reference pairs of the first stage swapped, reversing the common-mode
       feedback (schematic and drawing).
     - sample_hold_tt
   * - cmfb_sense_one_output
     - Both CMFB sense capacitors on voutp (schematic and drawing).
     - settling
   * - trim_unit_bus
     - The drain of one unit of bit 4 on bit 3's steering node in the drawing.
     - LVS (signoff/trim_dac.toml)
   * - stage2_half_current
     - The stage-2 current sources M13 and M14 at half width (schematic and drawing).
     - settling
   * - ota_quad_finger
     - One finger of M4a on inn in the drawing.
     - LVS (signoff/ota.toml)

stage2_half_current also moves the model's parameters. With the patch applied to a copy of commit ef22bc2,
before the leaves other than the OTA and the bias generator were drawn, the model bench (``signoff sim`` at tt and ss_hot, run by hand on 2026-12-25) measured a rising and a
falling slew rate of 146 and 91 V/us at tt against 227 and 209 V/us without it, and 101 and 86 V/us at
ss_hot against 155 and 148 V/us. The phase margin at ss_hot fell from 74 to 54 degrees, and the
transistors did not settle within the hold (21.8 ns at every corner in the CI run of 7c28f3f). CI runs the fault on
the settling row alone.

The macro holds no synthesised logic. The phase buffers are kit cells and the trim bits are static pins,
so there is no OpenROAD flow and no logic fault.

What is not verified
--------------------

- The sampled noise row is missed, 233 to 255 uV against 200 uV in the CI run, and is out of reach with
  the specified topology within 3.5 mW, as the locked limits record after the recorded attempts
  (doc/notes/hold-noise.md). ngspice has no periodic noise analysis, so the figure is an estimate from
  ``.noise`` in the hold configuration with kT/C added. The breakdown at tt and 85 C in the CI run
  (241 uV in all) is given below, each term in uV rms differential. The terms outside the first stage
  already give 193 uV, so a noiseless first stage would still leave the row at its limit. Cascode
  compensation into the folding nodes in place of the nulling resistors, probed in the design review of
  the built macro, raised the hold part to 859 uV, because the folding nodes' noise currents then reach the output through Cc.

  .. list-table::
     :header-rows: 1

     * - Source
       - uV
     * - sampled kT/C (Cs share 0.83 of the 1.20 pF top plate)
       - 109
     * - stage 2 (M11 to M14)
       - 113
     * - Miller nulling resistors
       - 101
     * - hold switches
       - 42
     * - load gates
       - 21
     * - first stage: followers 92, input quad 75, recycling mirrors 64, cascodes and loads 38, common-mode loops 33, bias and trim 19
       - 145

- The leaves are drawn and extracted, but the top level is not drawn yet. The wiring between the blocks
  (outputs, top plates, phases, folding nodes) is an estimate in spice/hamsa.spice.
- The macro's benches take the drawn cells' capacitance only. With the sampler's wiring resistance as
  well, the model's agreement at ss_cold was 10.13% against the specification's 10%
  (doc/notes/model-agreement-sampler-resistance.md), which stays open in signoff/pending.
- The offset before trim, 3 sigma, is a stretch row. CI's 20 samples meet it (-3.57 to 3.50 mV), but the
  50 samples of doc/mismatch.rst, drawn before the leaves were drawn, reach 5.26 mV against 4 mV.
- At ff, 85 C, vdd 1.08 V and vddio 3.0 V, a crossing outside CI, the folding cascodes keep 60 to 68 mV
  of margin against the 100 mV that the design review aims for (measured on the schematics, as
  signoff/pending says).
- The trim step follows the input stage's gm over temperature but moves with the core supply, 0.47 to
  0.53 mV from 1.08 to 1.32 V at tt, so a code found at 1.2 V corrects a large offset less well at the
  ends of the supply range (doc/notes/trim-temperature.md). No row covers the supply.
- The model settles within 5% of the transistors at tt and ss_hot but not at ss_cold and ff_cold (see
  Model).
- The model is compared with the transistors on settling time alone. Its spectra and trim figures show
  what the model carries, not the transistors.
- signoff/pending lists every open item with its figure.
