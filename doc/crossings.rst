Crossings
=========

The four corners of the locked configuration move process, supply and temperature together: the slow
corners run at the low supplies, the fast one at the high supplies. The specification's ranges (core
1.08 to 1.32 V, I/O rail 3.0 to 3.6 V, 0 to 85 C) allow other combinations as well. Five of them, the
crossings, are simulated outside CI with each block's shortest bench, once before the corners count as
closed and again after a block changes. A sixth, fast_hot_high, runs only the model bench.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd, V
     - vddio, V
     - Temperature, C
     - res, cap, hbt
     - Case
   * - slow_cold_high
     - ss
     - 1.32
     - 3.6
     - 0
     - wcs
     - slow and cold devices at the highest supplies
   * - fast_hot_low
     - ff
     - 1.08
     - 3.0
     - 85
     - bcs
     - fast and hot devices at the lowest supplies
   * - high_vdd_low_vddio
     - tt
     - 1.32
     - 3.0
     - 27
     - typical
     - the two rails at their closest (1.68 V apart), for the level shifter and the sg13_hv switch gates
   * - passives_wcs
     - tt
     - 1.2
     - 3.3
     - 27
     - wcs
     - slow resistors, capacitors and HBTs with typical transistors
   * - passives_bcs
     - tt
     - 1.2
     - 3.3
     - 27
     - bcs
     - fast resistors, capacitors and HBTs with typical transistors
   * - fast_hot_high
     - ff
     - 1.32
     - 3.6
     - 85
     - bcs
     - the model's settling against the transistors', fast and hot at the highest supplies

The first two swap the supplies of the locked slow and fast corners. The passives crossings separate
the spread of the Miller network, the sampling capacitors and the other passives from that of the
transistors.

.. list-table::
   :header-rows: 1

   * - Bench
     - Block
     - Main figures
   * - step
     - whole macro
     - settling time, held value
   * - ota_ac
     - OTA, open loop
     - DC gain, unity-gain frequency
   * - loop
     - hold loop
     - phase margin, crossover
   * - cm_loop
     - output common-mode loop
     - phase margin, crossover
   * - cm1_loop
     - first-stage common-mode loop
     - largest loop gain
   * - level_shifter
     - level shifter
     - delays, edges, vddio power
   * - sampler
     - sampling switches
     - on-resistance over the swing, top-plate capacitance
   * - trim_dac
     - trim DAC
     - LSB, DNL, fold-node load

Running
-------

``make crossings`` netlists the schematics and runs every bench named in CROSSING_BENCHES (Makefile)
at every crossing with ``signoff sim``, one ngspice thread a run and at most SWEEP_JOBS runs at once
(4 unless given, for example ``make crossings SWEEP_JOBS=2``). The sweep holds 41 runs: the 40 of the
benches at the five crossings, and the model bench at fast_hot_high. The run recorded below took about
19 minutes of wall time at five runs at once, beside the ngspice runs of
doc/notes/model-settling-bias-source.md, most of it in the step bench, which runs three points at each
crossing, and in the model bench, which runs at both bias sources. The row model_agreement_hot was
added after that run, and its points at 85 C add two more model runs at fast_hot_high, which
scripts/collect.tcl leaves out as it leaves out every point of a row meant for other corners.

The crossings are the corners of a configuration of their own, signoff/crossings/crossings.toml. It
includes signoff/hamsa.toml, so the library, the benches and the locked rows are the same, and adds the
six corners and the three block benches. It is kept in a folder of its own because ``make test`` runs
``signoff run`` on every configuration directly in signoff/, and a crossing must never gate CI.

``signoff sim`` needs no row to run a bench, so the block benches have none and only print their
figures. Where a bench has rows, ``signoff sim`` judges them at the crossing. With ``--corner``, a row
that is limited to some corners is judged at the crossing as well, so sample_hold_tt, settling_split and
sample_hold_split repeat sample_hold and settling there. The split-supply rows would also add a second
step run at vddio 3.6 V to every crossing. To avoid it, the step bench runs with vddio set to the
crossing's own value (``--at vddio``, taken from CROSSING_VDDIO in the Makefile). signoff refuses that
option on a deck that never reads {vddio}, so only the benches in CROSSING_SPLIT_BENCHES get it. A
crossing's vddio must be the same in the Makefile and in the configuration.

A bench of signoff/hamsa.toml joins the sweep when its name is added to CROSSING_BENCHES, as the
first-stage common-mode loop bench cm1_loop has been. A block bench that signoff/hamsa.toml does not list
also needs its [[bench]] entry in the crossings configuration. Block benches set no temperature of their
own, and signoff runs them at the crossing's.

Results
-------

scripts/collect.tcl reads what each ``signoff sim`` printed: the figures, and signoff's verdict on
every row. It writes build/crossings/figures.csv and the tables below. A missed row is marked
**missed** and does not fail the target. The target fails when a run fails to simulate, which covers an
ngspice or configuration error, a figure that is not a number, a row that was not measured, output that
ends early, and an exit status of ``signoff sim`` that no missed row explains. Such a run is entered in
the tables as **run failed** before the target fails. Figures printed more than once in a run are shown
as a range (low..high).

The first run of the sweep, on the first circuit (commit cb8135f), found one crossing that missed rows.
At fast_hot_low the OTA's DC gain fell to 60.1 dB, the step did not settle and the held value was
1.49 mV from the sample, because the folding cascodes left saturation (doc/notes/folding-cascode-headroom.md).
That case is mended and kept as the rows dc_gain_fast_hot, settling_fast_hot and sample_hold_fast_hot of
signoff/hamsa.toml.

The next run, on the repaired design with every block from its schematic (commit 9769486), met every
row at every crossing, and so did a run with the OTA and the bias generator extracted (commit 2c1aceb).
An earlier run on commit 0f23614 had entered two step runs as run failed, because signoff took a cm_end
far under its 20 mV limit for one printed without its unit's prefix. The step bench now carries
``as_printed = ["cm_end_mv"]``.

In the run recorded below, with all six leaves drawn and extracted, every row that was measured is met at
the five crossings of the block benches. The step settles in 8.6 to 12.9 ns (fast_hot_low the slowest)
with a held error of 0.49 to 0.73 mV (fast_hot_low the largest), the OTA's DC gain lies between 71.0 dB
(fast_hot_low) and 79.0 dB, and the hold loop keeps 62.7 to 77.3 degrees at a crossover of 105 to
129 MHz. The output common mode peaks 40 to 49 mV from vcm in hold and ends it 1.8 to 8.9 mV off. The
distance from the previous sample at the start of hold (previous_sample_mv) lies between 12.6 and
15.0 mV, under the design review's 20 mV.

At fast_hot_high the model's settling time misses the specification's 10%: 11.78% with the benches' bias
source and 12.46% with the whole 10 uA into the pin (the run under the label gleak=0). The two-pole loop
rings more there than the transistors do after slewing (doc/notes/model-settling-bias-source.md). The
case is kept in the row model_agreement_hot of signoff/hamsa.toml, with tt at 85 C, and stands in
signoff/pending.

The startup bench is not part of the sweep. Run by hand at fast_hot_low with the OTA and bias extracted, it
first found the output common mode ending each hold 10 to 16 mV below vcm, outside the startup row's
10 mV. With the tail-coupled common-mode sense and the larger vbcm replica
(doc/notes/common-mode-mismatch.md), ``signoff sim signoff/crossings/crossings.toml startup --corner
fast_hot_low`` on commit ab287f6 finds every hold from the second after the ramps ending within 10 mV of
vcm (5.3 to 12.8 mV below it over all holds), so the row is met there in 0.098 us.

Rows meant for other corners (the tt and ff points at 85 C) add their temperature and supply points to
every corner that ``signoff sim`` runs, so each crossing's step and ota_ac runs also hold those points.
scripts/collect.tcl leaves them out, because a crossing is its own corner alone.

.. generated figures begin

The figures below are from one run of ``make crossings`` on 2026-12-26, at commit 53bb3ba. scripts/collect.tcl writes them into this document from the run's logs, and the next run replaces them.

fast_hot_low
~~~~~~~~~~~~

=============  ===================  ======================  ===================================================================
Bench          Figure               Value                   Row
=============  ===================  ======================  ===================================================================
cm1_loop       loop_gain_peak_db    -10.712                 met cm1_gain_margin (at most -6 dB)
cm_loop        fc                   1.9499e+07..1.9499e+07
cm_loop        phc                  -94.449..-94.449
cm_loop        lowgain              21.559
cm_loop        phase_margin_deg     85.551                  met cm_phase_margin (at least 45 deg)
cm_loop        crossover_mhz        19.499
cm_loop        loop_gain_1k_db      21.559
cm_loop        op_out_mv            0.61959
cm_loop        op_top_mv            22.581
level_shifter  delay_rise           6.9787e-10
level_shifter  delay_fall           6.0869e-10
level_shifter  slew_rise            3.7206e-10
level_shifter  slew_fall            3.8971e-10
level_shifter  delay_rise_ns        0.69787
level_shifter  delay_fall_ns        0.60869
level_shifter  delay_max_ns         0.69787
level_shifter  slew_rise_ns         0.37206
level_shifter  slew_fall_ns         0.38971
level_shifter  idle_high            -3.6638e-10
level_shifter  idle_low             -4.922e-10
level_shifter  idle_ua              0.0004922
level_shifter  supply               -2.301e-05
level_shifter  vddio_uw             69.029
loop           fc                   1.0479e+08..1.0479e+08
loop           phc                  -117.32..-117.31
loop           lowgain              68.21
loop           phase_margin_deg     62.676                  met phase_margin (at least 55 deg)
loop           crossover_mhz        104.79
loop           loop_gain_1k_db      68.21
loop           op_out_mv            0.22465
loop           op_top_mv            0.18711
ota_ac         op_out_diff_mv       -5.4344e-05
ota_ac         op_out_cm_mv         15.463
ota_ac         op_in_cm_mv          23.148
ota_ac         dc_gain_db           71.013                  met dc_gain (at least 70 dB)
ota_ac         unity_hz             1.553e+08
ota_ac         gbw_mhz              155.3
sampler        ron_in_0v4_ohm       96.828
sampler        ron_in_0v6_ohm       105.81
sampler        ron_in_0v8_ohm       117.74
sampler        ron_in_max_ohm       117.74
sampler        ron_spread_ohm       20.91
sampler        ron_flip_0v4_ohm     96.79
sampler        ron_flip_0v6_ohm     105.75
sampler        ron_flip_0v8_ohm     117.66
sampler        ron_flip_spread_ohm  20.866
sampler        ron_in_n_0v6_ohm     105.81
sampler        ron_flip_n_0v6_ohm   105.76
sampler        ron_top_diff_ohm     20.881
sampler        cp_top_ff            44.751
step           sampled              -0.4..0.4
step           previous             -0.4..0.4
step           atstart              -0.40374..0.41271
step           atend                -0.39928..0.39978
step           cmatend              4.899e-05..0.0017702
step           sampled7             0.4
step           at20                 0.39978
step           at45                 0.39978
step           io_power_avg         9.2571e-05
step           settle_ns            12.879                  met settling, settling_split (at most 20 ns)
step           hold_error_mv        0.7269                  met sample_hold, sample_hold_split, sample_hold_tt (at most 0.8 mV)
step           previous_sample_mv   12.71                   met previous_sample (at most 20 mV)
step           error_20ns_mv        0.2202
step           error_45ns_mv        0.2199
step           slew_ns              5.2389
step           cm_peak_mv           41.498                  met cm_peak (at most 100 mV)
step           cm_end_mv            1.7702                  met cm_end (at most 20 mV)
step           fold_peak_v          0.60153
step           vddio_uw             92.571                  met vddio_power (at most 200 uW)
trim_dac       lsb_ua               1.0604
trim_dac       iunit_ua             0.5302
trim_dac       dnl_max_lsb          0.00011903
trim_dac       step_error_max_mv    5.9516e-05
trim_dac       midscale_step_ua     1.0604
trim_dac       midscale_dnl_lsb     3.3127e-06
trim_dac       v_iref               0.45198
trim_dac       c_foldp_ff           26.671
trim_dac       c_foldn_ff           20.512
=============  ===================  ======================  ===================================================================

high_vdd_low_vddio
~~~~~~~~~~~~~~~~~~

=============  ===================  ======================  ===================================================================
Bench          Figure               Value                   Row
=============  ===================  ======================  ===================================================================
cm1_loop       loop_gain_peak_db    -10.727                 met cm1_gain_margin (at most -6 dB)
cm_loop        fc                   2.1161e+07..2.1161e+07
cm_loop        phc                  -94.131..-94.131
cm_loop        lowgain              23.144
cm_loop        phase_margin_deg     85.869                  met cm_phase_margin (at least 45 deg)
cm_loop        crossover_mhz        21.161
cm_loop        loop_gain_1k_db      23.144
cm_loop        op_out_mv            4.4331
cm_loop        op_top_mv            8.2438
level_shifter  delay_rise           7.0645e-10
level_shifter  delay_fall           5.6463e-10
level_shifter  slew_rise            4.3867e-10
level_shifter  slew_fall            4.1668e-10
level_shifter  delay_rise_ns        0.70645
level_shifter  delay_fall_ns        0.56463
level_shifter  delay_max_ns         0.70645
level_shifter  slew_rise_ns         0.43867
level_shifter  slew_fall_ns         0.41668
level_shifter  idle_high            -1.8567e-12
level_shifter  idle_low             -2.5487e-12
level_shifter  idle_ua              2.5487e-06
level_shifter  supply               -2.4389e-05
level_shifter  vddio_uw             73.166
loop           fc                   1.2415e+08..1.2415e+08
loop           phc                  -109.37..-109.36
loop           lowgain              74.372
loop           phase_margin_deg     70.628                  met phase_margin (at least 55 deg)
loop           crossover_mhz        124.15
loop           loop_gain_1k_db      74.372
loop           op_out_mv            0.22297
loop           op_top_mv            0.20873
ota_ac         op_out_diff_mv       8.4401e-05
ota_ac         op_out_cm_mv         20.795
ota_ac         op_in_cm_mv          8.3565
ota_ac         dc_gain_db           76.641                  met dc_gain (at least 70 dB)
ota_ac         unity_hz             1.8752e+08
ota_ac         gbw_mhz              187.52
sampler        ron_in_0v4_ohm       84.873
sampler        ron_in_0v6_ohm       92.638
sampler        ron_in_0v8_ohm       103.24
sampler        ron_in_max_ohm       103.24
sampler        ron_spread_ohm       18.368
sampler        ron_flip_0v4_ohm     84.844
sampler        ron_flip_0v6_ohm     92.596
sampler        ron_flip_0v8_ohm     103.18
sampler        ron_flip_spread_ohm  18.332
sampler        ron_in_n_0v6_ohm     92.641
sampler        ron_flip_n_0v6_ohm   92.599
sampler        ron_top_diff_ohm     12.358
sampler        cp_top_ff            44.975
step           sampled              -0.4..0.4
step           previous             -0.4..0.4
step           atstart              -0.40298..0.41396
step           atend                -0.39942..0.39996
step           cmatend              0.0063229..0.0065752
step           sampled7             0.4
step           at20                 0.39996
step           at45                 0.39997
step           io_power_avg         8.9522e-05
step           settle_ns            8.6289                  met settling, settling_split (at most 20 ns)
step           hold_error_mv        0.5869                  met sample_hold, sample_hold_split, sample_hold_tt (at most 0.8 mV)
step           previous_sample_mv   13.961                  met previous_sample (at most 20 mV)
step           error_20ns_mv        0.0432
step           error_45ns_mv        0.0312
step           slew_ns              4.6254
step           cm_peak_mv           40.098                  met cm_peak (at most 100 mV)
step           cm_end_mv            6.5752                  met cm_end (at most 20 mV)
step           fold_peak_v          0.70867
step           vddio_uw             89.522                  met vddio_power (at most 200 uW)
trim_dac       lsb_ua               1.5591
trim_dac       iunit_ua             0.77954
trim_dac       dnl_max_lsb          0.0010927
trim_dac       step_error_max_mv    0.00054634
trim_dac       midscale_step_ua     1.5608
trim_dac       midscale_dnl_lsb     0.0010927
trim_dac       v_iref               0.51544
trim_dac       c_foldp_ff           26.093
trim_dac       c_foldn_ff           19.683
=============  ===================  ======================  ===================================================================

passives_bcs
~~~~~~~~~~~~

=============  ===================  ======================  ===================================================================
Bench          Figure               Value                   Row
=============  ===================  ======================  ===================================================================
cm1_loop       loop_gain_peak_db    -10.808                 met cm1_gain_margin (at most -6 dB)
cm_loop        fc                   2.2511e+07..2.2511e+07
cm_loop        phc                  -95.22..-95.22
cm_loop        lowgain              22.809..22.809
cm_loop        phase_margin_deg     84.78                   met cm_phase_margin (at least 45 deg)
cm_loop        crossover_mhz        22.511
cm_loop        loop_gain_1k_db      22.809
cm_loop        op_out_mv            3.9988
cm_loop        op_top_mv            7.8098
level_shifter  delay_rise           6.5511e-10
level_shifter  delay_fall           5.7359e-10
level_shifter  slew_rise            3.6745e-10
level_shifter  slew_fall            3.6121e-10
level_shifter  delay_rise_ns        0.65511
level_shifter  delay_fall_ns        0.57359
level_shifter  delay_max_ns         0.65511
level_shifter  slew_rise_ns         0.36745
level_shifter  slew_fall_ns         0.36121
level_shifter  idle_high            -2.228e-12
level_shifter  idle_low             -3.2139e-12
level_shifter  idle_ua              3.2139e-06
level_shifter  supply               -2.5134e-05
level_shifter  vddio_uw             82.942
loop           fc                   1.2384e+08..1.2385e+08
loop           phc                  -115.56..-115.55
loop           lowgain              73.93
loop           phase_margin_deg     64.444                  met phase_margin (at least 55 deg)
loop           crossover_mhz        123.84
loop           loop_gain_1k_db      73.93
loop           op_out_mv            0.18054
loop           op_top_mv            0.16894
ota_ac         op_out_diff_mv       -3.8327e-05
ota_ac         op_out_cm_mv         17.25
ota_ac         op_in_cm_mv          7.8815
ota_ac         dc_gain_db           76.109                  met dc_gain (at least 70 dB)
ota_ac         unity_hz             1.8615e+08
ota_ac         gbw_mhz              186.15
sampler        ron_in_0v4_ohm       78.434
sampler        ron_in_0v6_ohm       83.893
sampler        ron_in_0v8_ohm       90.991
sampler        ron_in_max_ohm       90.991
sampler        ron_spread_ohm       12.557
sampler        ron_flip_0v4_ohm     78.415
sampler        ron_flip_0v6_ohm     83.867
sampler        ron_flip_0v8_ohm     90.954
sampler        ron_flip_spread_ohm  12.54
sampler        ron_in_n_0v6_ohm     83.895
sampler        ron_flip_n_0v6_ohm   83.869
sampler        ron_top_diff_ohm     16.319
sampler        cp_top_ff            44.804
step           sampled              -0.4..0.4
step           previous             -0.4..0.4
step           atstart              -0.40542..0.41497
step           atend                -0.39947..0.39993
step           cmatend              0.0048277..0.0049837
step           sampled7             0.4
step           at20                 0.39993
step           at45                 0.39994
step           io_power_avg         0.00011016
step           settle_ns            10.829                  met settling, settling_split (at most 20 ns)
step           hold_error_mv        0.5268                  met sample_hold, sample_hold_split, sample_hold_tt (at most 0.8 mV)
step           previous_sample_mv   14.966                  met previous_sample (at most 20 mV)
step           error_20ns_mv        0.0727
step           error_45ns_mv        0.0627
step           slew_ns              6.5682
step           cm_peak_mv           48.37                   met cm_peak (at most 100 mV)
step           cm_end_mv            4.9837                  met cm_end (at most 20 mV)
step           fold_peak_v          0.69369
step           vddio_uw             110.16                  met vddio_power (at most 200 uW)
trim_dac       lsb_ua               1.2462
trim_dac       iunit_ua             0.62311
trim_dac       dnl_max_lsb          0.0012928
trim_dac       step_error_max_mv    0.0006464
trim_dac       midscale_step_ua     1.2478
trim_dac       midscale_dnl_lsb     0.0012928
trim_dac       v_iref               0.46743
trim_dac       c_foldp_ff           25.57
trim_dac       c_foldn_ff           19.665
=============  ===================  ======================  ===================================================================

passives_wcs
~~~~~~~~~~~~

=============  ===================  ======================  ===================================================================
Bench          Figure               Value                   Row
=============  ===================  ======================  ===================================================================
cm1_loop       loop_gain_peak_db    -10.737                 met cm1_gain_margin (at most -6 dB)
cm_loop        fc                   1.8484e+07..1.8484e+07
cm_loop        phc                  -92.498..-92.498
cm_loop        lowgain              22.786
cm_loop        phase_margin_deg     87.502                  met cm_phase_margin (at least 45 deg)
cm_loop        crossover_mhz        18.484
cm_loop        loop_gain_1k_db      22.786
cm_loop        op_out_mv            0.79395
cm_loop        op_top_mv            8.3898
level_shifter  delay_rise           6.9125e-10
level_shifter  delay_fall           6.1158e-10
level_shifter  slew_rise            4.4201e-10
level_shifter  slew_fall            4.2853e-10
level_shifter  delay_rise_ns        0.69125
level_shifter  delay_fall_ns        0.61158
level_shifter  delay_max_ns         0.69125
level_shifter  slew_rise_ns         0.44201
level_shifter  slew_fall_ns         0.42853
level_shifter  idle_high            -2.228e-12
level_shifter  idle_low             -3.2139e-12
level_shifter  idle_ua              3.2139e-06
level_shifter  supply               -2.9082e-05
level_shifter  vddio_uw             95.971
loop           fc                   1.1501e+08..1.1501e+08
loop           phc                  -104.53..-104.52
loop           lowgain              73.703
loop           phase_margin_deg     75.471                  met phase_margin (at least 55 deg)
loop           crossover_mhz        115.01
loop           loop_gain_1k_db      73.703
loop           op_out_mv            0.24276
loop           op_top_mv            0.22698
ota_ac         op_out_diff_mv       1.1722e-05
ota_ac         op_out_cm_mv         18.602
ota_ac         op_in_cm_mv          8.439
ota_ac         dc_gain_db           75.977                  met dc_gain (at least 70 dB)
ota_ac         unity_hz             1.736e+08
ota_ac         gbw_mhz              173.6
sampler        ron_in_0v4_ohm       78.434
sampler        ron_in_0v6_ohm       83.893
sampler        ron_in_0v8_ohm       90.991
sampler        ron_in_max_ohm       90.991
sampler        ron_spread_ohm       12.557
sampler        ron_flip_0v4_ohm     78.415
sampler        ron_flip_0v6_ohm     83.867
sampler        ron_flip_0v8_ohm     90.954
sampler        ron_flip_spread_ohm  12.54
sampler        ron_in_n_0v6_ohm     83.895
sampler        ron_flip_n_0v6_ohm   83.869
sampler        ron_top_diff_ohm     16.319
sampler        cp_top_ff            44.865
step           sampled              -0.4..0.4
step           previous             -0.4..0.4
step           atstart              -0.40193..0.41263
step           atend                -0.39941..0.39998
step           cmatend              0.003705..0.0038541
step           sampled7             0.4
step           at20                 0.39997
step           at45                 0.39999
step           io_power_avg         0.00011319
step           settle_ns            9.5651                  met settling, settling_split (at most 20 ns)
step           hold_error_mv        0.5982                  met sample_hold, sample_hold_split, sample_hold_tt (at most 0.8 mV)
step           previous_sample_mv   12.631                  met previous_sample (at most 20 mV)
step           error_20ns_mv        0.0278
step           error_45ns_mv        0.0096
step           slew_ns              5.1236
step           cm_peak_mv           41.711                  met cm_peak (at most 100 mV)
step           cm_end_mv            3.8541                  met cm_end (at most 20 mV)
step           fold_peak_v          0.70159
step           vddio_uw             113.19                  met vddio_power (at most 200 uW)
trim_dac       lsb_ua               1.7883
trim_dac       iunit_ua             0.89416
trim_dac       dnl_max_lsb          0.0012669
trim_dac       step_error_max_mv    0.00063345
trim_dac       midscale_step_ua     1.7906
trim_dac       midscale_dnl_lsb     0.0012669
trim_dac       v_iref               0.32364
trim_dac       c_foldp_ff           26.082
trim_dac       c_foldn_ff           19.731
=============  ===================  ======================  ===================================================================

slow_cold_high
~~~~~~~~~~~~~~

=============  ===================  ======================  ===================================================================
Bench          Figure               Value                   Row
=============  ===================  ======================  ===================================================================
cm1_loop       loop_gain_peak_db    -10.919                 met cm1_gain_margin (at most -6 dB)
cm_loop        fc                   2.0383e+07..2.0383e+07
cm_loop        phc                  -93.006..-93.006
cm_loop        lowgain              24.152
cm_loop        phase_margin_deg     86.994                  met cm_phase_margin (at least 45 deg)
cm_loop        crossover_mhz        20.383
cm_loop        loop_gain_1k_db      24.152
cm_loop        op_out_mv            4.9873
cm_loop        op_top_mv            3.3341
level_shifter  delay_rise           7.2797e-10
level_shifter  delay_fall           6.2205e-10
level_shifter  slew_rise            5.1089e-10
level_shifter  slew_fall            4.4516e-10
level_shifter  delay_rise_ns        0.72797
level_shifter  delay_fall_ns        0.62205
level_shifter  delay_max_ns         0.72797
level_shifter  slew_rise_ns         0.51089
level_shifter  slew_fall_ns         0.44516
level_shifter  idle_high            -6.9329e-14
level_shifter  idle_low             -9.2417e-14
level_shifter  idle_ua              9.2417e-08
level_shifter  supply               -3.1603e-05
level_shifter  vddio_uw             113.77
loop           fc                   1.2924e+08..1.2924e+08
loop           phc                  -102.68..-102.67
loop           lowgain              76.875..76.875
loop           phase_margin_deg     77.322                  met phase_margin (at least 55 deg)
loop           crossover_mhz        129.24
loop           loop_gain_1k_db      76.875
loop           op_out_mv            0.20799
loop           op_top_mv            0.20222
ota_ac         op_out_diff_mv       -0.00051842
ota_ac         op_out_cm_mv         20.796
ota_ac         op_in_cm_mv          3.3453
ota_ac         dc_gain_db           78.976                  met dc_gain (at least 70 dB)
ota_ac         unity_hz             1.9831e+08
ota_ac         gbw_mhz              198.31
sampler        ron_in_0v4_ohm       71.529
sampler        ron_in_0v6_ohm       75.306
sampler        ron_in_0v8_ohm       80.152
sampler        ron_in_max_ohm       80.152
sampler        ron_spread_ohm       8.6235
sampler        ron_flip_0v4_ohm     71.517
sampler        ron_flip_0v6_ohm     75.29
sampler        ron_flip_0v8_ohm     80.13
sampler        ron_flip_spread_ohm  8.6134
sampler        ron_in_n_0v6_ohm     75.308
sampler        ron_flip_n_0v6_ohm   75.292
sampler        ron_top_diff_ohm     13.102
sampler        cp_top_ff            45.08
step           sampled              -0.4..0.4
step           previous             -0.4..0.4
step           atstart              -0.40239..0.41257
step           atend                -0.39951..0.40002
step           cmatend              0.0080564..0.0089178
step           sampled7             0.4
step           at20                 0.40001
step           at45                 0.40003
step           io_power_avg         0.00013342
step           settle_ns            10.269                  met settling, settling_split (at most 20 ns)
step           hold_error_mv        0.4942                  met sample_hold, sample_hold_split, sample_hold_tt (at most 0.8 mV)
step           previous_sample_mv   12.566                  met previous_sample (at most 20 mV)
step           error_20ns_mv        0.0118
step           error_45ns_mv        0.0321
step           slew_ns              6.2492
step           cm_peak_mv           48.545                  met cm_peak (at most 100 mV)
step           cm_end_mv            8.9178                  met cm_end (at most 20 mV)
step           fold_peak_v          0.77832
step           vddio_uw             133.42                  met vddio_power (at most 200 uW)
trim_dac       lsb_ua               1.9633
trim_dac       iunit_ua             0.98166
trim_dac       dnl_max_lsb          0.0018097
trim_dac       step_error_max_mv    0.00090485
trim_dac       midscale_step_ua     1.9669
trim_dac       midscale_dnl_lsb     0.0018097
trim_dac       v_iref               0.36553
trim_dac       c_foldp_ff           26.052
trim_dac       c_foldn_ff           19.607
=============  ===================  ======================  ===================================================================

fast_hot_high
~~~~~~~~~~~~~

=============  ====================  =======  =========================================================================================
Bench          Figure                Value    Row
=============  ====================  =======  =========================================================================================
model          crossover_mhz         112.94
model          phase_margin_deg      63.82
model          slew_rise_v_per_us    258.91
model          slew_fall_v_per_us    246.42
model          gain                  0.99939
model          offset_mv             0.2795
model          trim_step_mv          0.558
model          delay_ns              0.56089
model          loop_gain_1k_db       69.182
model          transistor_settle_ns  10.977
model          model_settle_ns       12.27
model          two_pole_settle_ns    10.89
model          settle_error_pct      11.783   **missed** model_agreement (at most 10 %); **missed** model_agreement_close (at most 5 %)
model gleak=0  crossover_mhz         114.94
model gleak=0  phase_margin_deg      64.483
model gleak=0  slew_rise_v_per_us    264.39
model gleak=0  slew_fall_v_per_us    251.53
model gleak=0  gain                  0.99937
model gleak=0  offset_mv             0.288
model gleak=0  trim_step_mv          0.576
model gleak=0  delay_ns              0.56087
model gleak=0  loop_gain_1k_db       69.088
model gleak=0  transistor_settle_ns  10.661
model gleak=0  model_settle_ns       11.99
model gleak=0  two_pole_settle_ns    10.68
model gleak=0  settle_error_pct      12.465   **missed** model_agreement_pin_bias (at most 10 %)
=============  ====================  =======  =========================================================================================

.. generated figures end
