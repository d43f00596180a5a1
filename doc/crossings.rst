Crossings
=========

The four corners of the locked configuration move process, supply and temperature together: the slow
corners run at the low supplies, the fast one at the high supplies. The specification's ranges (core
1.08 to 1.32 V, I/O rail 3.0 to 3.6 V, 0 to 85 C) allow other combinations as well. Five of them, the
crossings, are simulated outside CI with each block's shortest bench, once before the corners count as
closed and again after a block changes.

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
(4 unless given, for example ``make crossings SWEEP_JOBS=2``). The sweep holds 40 runs. The run
recorded below, at three runs at once beside another sweep, took about 12 minutes of wall time, most of
it in the step bench, which runs three points at each crossing.

The crossings are the corners of a configuration of their own, signoff/crossings/crossings.toml. It
includes signoff/hamsa.toml, so the library, the benches and the locked rows are the same, and adds the
five corners and the three block benches. It is kept in a folder of its own because ``make test`` runs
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
row at every crossing. In the run recorded below, with the OTA and the bias generator extracted, every
row that was measured is met at every crossing. Two step runs, at high_vdd_low_vddio and passives_wcs,
are entered as run failed. The output common mode ended the hold 0.53 and 0.07 mV from vcm there, and
signoff takes a figure so far under its 20 mV limit for one printed without its unit's prefix, so it
left cm_end unmeasured. The step bench now carries ``as_printed = ["cm_end_mv"]``, and the two step runs
were repeated by hand with ``signoff sim signoff/crossings/crossings.toml step --corner CROSSING --at
vddio=LEVEL`` on the same design files. cm_end is then measured and met, 0.53 mV at high_vdd_low_vddio
and 0.073 mV at passives_wcs, and every other row of those runs is met too. The step settles in 8.9 to 11.5 ns (fast_hot_low the slowest) with a held error of
0.44 to 0.63 mV (fast_hot_low the largest), the OTA's DC gain lies between 71.4 dB (fast_hot_low) and
78.9 dB, and the hold loop keeps 64.6 to 79.7 degrees at a crossover of 108 to 133 MHz. The output
common mode peaks 40 to 49 mV from vcm in hold and ends it 0.07 to 16.6 mV off. The distance from the
previous sample at the start of hold (previous_sample_mv) lies between 8.5 and 13.1 mV, under the design
review's 20 mV.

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

The figures below are from one run of ``make crossings`` on 2026-12-25, at commit 0f23614. scripts/collect.tcl writes them into this document from the run's logs, and the next run replaces them.

slow_cold_high
~~~~~~~~~~~~~~

=============  ===================  ======================  ===================================================================
Bench          Figure               Value                   Row
=============  ===================  ======================  ===================================================================
step           sampled              -0.4..0.4
step           previous             -0.4..0.4
step           atstart              -0.41105..0.40461
step           atend                -0.39957..0.40005
step           cmatend              0.0058942..0.0087384
step           sampled7             0.4
step           at20                 0.40005
step           at45                 0.40002
step           settle_ns            10.626                  met settling, settling_split (at most 20 ns)
step           hold_error_mv        0.4472                  met sample_hold, sample_hold_split, sample_hold_tt (at most 0.8 mV)
step           previous_sample_mv   11.05
step           error_20ns_mv        0.0492
step           error_45ns_mv        0.0236
step           slew_ns              5.7663
step           cm_peak_mv           48.244                  met cm_peak (at most 100 mV)
step           cm_end_mv            8.7384                  met cm_end (at most 20 mV)
step           fold_peak_v          0.78016
ota_ac         op_out_diff_mv       -9.1827e-06
ota_ac         op_out_cm_mv         21.45
ota_ac         op_in_cm_mv          3.3454
ota_ac         dc_gain_db           78.924                  met dc_gain (at least 70 dB)
ota_ac         unity_hz             2.0407e+08
ota_ac         gbw_mhz              204.07
loop           fc                   1.3314e+08..1.3315e+08
loop           phc                  -100.28..-100.28
loop           lowgain              76.956..76.956
loop           phase_margin_deg     79.72                   met phase_margin (at least 55 deg)
loop           crossover_mhz        133.14
loop           loop_gain_1k_db      76.956
loop           op_out_mv            0.17448
loop           op_top_mv            0.17009
cm_loop        fc                   1.4958e+07
cm_loop        phc                  -87.563..-87.563
cm_loop        lowgain              24.426
cm_loop        phase_margin_deg     92.437                  met cm_phase_margin (at least 45 deg)
cm_loop        crossover_mhz        14.958
cm_loop        loop_gain_1k_db      24.426
cm_loop        op_out_mv            1.2129
cm_loop        op_top_mv            3.3294
cm1_loop       loop_gain_peak_db    -20.307                 met cm1_gain_margin (at most -6 dB)
level_shifter  delay_rise           7.8609e-10
level_shifter  delay_fall           6.8339e-10
level_shifter  slew_rise            5.2063e-10
level_shifter  slew_fall            4.613e-10
level_shifter  delay_rise_ns        0.78609
level_shifter  delay_fall_ns        0.68339
level_shifter  slew_rise_ns         0.52063
level_shifter  slew_fall_ns         0.4613
level_shifter  idle_high            -6.5541e-14
level_shifter  idle_low             -9.5246e-14
level_shifter  idle_ua              9.5247e-08
level_shifter  supply               -3.2923e-05
level_shifter  vddio_uw             118.52
sampler        ron_in_0v4_ohm       71.529
sampler        ron_in_0v6_ohm       75.306
sampler        ron_in_0v8_ohm       80.152
sampler        ron_spread_ohm       8.6235
sampler        ron_flip_0v4_ohm     71.517
sampler        ron_flip_0v6_ohm     75.29
sampler        ron_flip_0v8_ohm     80.13
sampler        ron_flip_spread_ohm  8.6134
sampler        ron_in_n_0v6_ohm     75.308
sampler        ron_flip_n_0v6_ohm   75.292
sampler        ron_top_ohm          23.348
sampler        cp_top_ff            38.42
trim_dac       lsb_ua               2.5007
trim_dac       iunit_ua             1.2504
trim_dac       dnl_max_lsb          0.0018217
trim_dac       midscale_step_ua     2.5053
trim_dac       midscale_dnl_lsb     0.0018217
trim_dac       v_iref               0.69009
trim_dac       c_foldp_ff           13.201
trim_dac       c_foldn_ff           13.721
=============  ===================  ======================  ===================================================================

fast_hot_low
~~~~~~~~~~~~

=============  ===================  ======================  ===================================================================
Bench          Figure               Value                   Row
=============  ===================  ======================  ===================================================================
step           sampled              -0.4..0.4
step           previous             -0.4..0.4
step           atstart              -0.40852..0.4081
step           atend                -0.3994..0.3998
step           cmatend              0.013584..0.016592
step           sampled7             0.4
step           at20                 0.39981
step           at45                 0.39982
step           settle_ns            11.492                  met settling, settling_split (at most 20 ns)
step           hold_error_mv        0.6262                  met sample_hold, sample_hold_split, sample_hold_tt (at most 0.8 mV)
step           previous_sample_mv   8.5217
step           error_20ns_mv        0.1892
step           error_45ns_mv        0.1778
step           slew_ns              5.1727
step           cm_peak_mv           48.624                  met cm_peak (at most 100 mV)
step           cm_end_mv            16.592                  met cm_end (at most 20 mV)
step           fold_peak_v          0.60389
ota_ac         op_out_diff_mv       -0.00020566
ota_ac         op_out_cm_mv         19.731
ota_ac         op_in_cm_mv          23.148
ota_ac         dc_gain_db           71.351                  met dc_gain (at least 70 dB)
ota_ac         unity_hz             1.5745e+08
ota_ac         gbw_mhz              157.45
loop           fc                   1.0757e+08..1.0758e+08
loop           phc                  -115.41..-115.41
loop           lowgain              68.645..68.645
loop           phase_margin_deg     64.595                  met phase_margin (at least 55 deg)
loop           crossover_mhz        107.57
loop           loop_gain_1k_db      68.645
loop           op_out_mv            0.30355
loop           op_top_mv            0.24779
cm_loop        fc                   1.4476e+07
cm_loop        phc                  -88.412..-88.412
cm_loop        lowgain              21.146..21.146
cm_loop        phase_margin_deg     91.588                  met cm_phase_margin (at least 45 deg)
cm_loop        crossover_mhz        14.476
cm_loop        loop_gain_1k_db      21.146
cm_loop        op_out_mv            9.5793
cm_loop        op_top_mv            22.392
cm1_loop       loop_gain_peak_db    -18.76                  met cm1_gain_margin (at most -6 dB)
level_shifter  delay_rise           7.4481e-10
level_shifter  delay_fall           6.6341e-10
level_shifter  slew_rise            3.8224e-10
level_shifter  slew_fall            4.0412e-10
level_shifter  delay_rise_ns        0.74481
level_shifter  delay_fall_ns        0.66341
level_shifter  slew_rise_ns         0.38224
level_shifter  slew_fall_ns         0.40413
level_shifter  idle_high            -3.7368e-10
level_shifter  idle_low             -5.2757e-10
level_shifter  idle_ua              0.00052757
level_shifter  supply               -2.3931e-05
level_shifter  vddio_uw             71.792
sampler        ron_in_0v4_ohm       96.828
sampler        ron_in_0v6_ohm       105.81
sampler        ron_in_0v8_ohm       117.74
sampler        ron_spread_ohm       20.91
sampler        ron_flip_0v4_ohm     96.79
sampler        ron_flip_0v6_ohm     105.75
sampler        ron_flip_0v8_ohm     117.66
sampler        ron_flip_spread_ohm  20.866
sampler        ron_in_n_0v6_ohm     105.81
sampler        ron_flip_n_0v6_ohm   105.76
sampler        ron_top_ohm          37.203
sampler        cp_top_ff            36.261
trim_dac       lsb_ua               2.5046
trim_dac       iunit_ua             1.2523
trim_dac       dnl_max_lsb          0.00018358
trim_dac       midscale_step_ua     2.5049
trim_dac       midscale_dnl_lsb     0.0001407
trim_dac       v_iref               0.56902
trim_dac       c_foldp_ff           12.471
trim_dac       c_foldn_ff           13.102
=============  ===================  ======================  ===================================================================

high_vdd_low_vddio
~~~~~~~~~~~~~~~~~~

=============  ===================  ======================  ===================================================================
Bench          Figure               Value                   Row
=============  ===================  ======================  ===================================================================
step           sampled              -0.4..0.4
step           previous             -0.4..0.4
step           atstart              -0.41031..0.40589
step           atend                -0.39952..0.39997
step           cmatend              0.00015318..0.00052927
step           sampled7             0.4
step           at20                 0.39997
step           at45                 0.39997
step           settle_ns            8.9797                  met settling, settling_split (at most 20 ns)
step           hold_error_mv        0.4896                  met sample_hold, sample_hold_split, sample_hold_tt (at most 0.8 mV)
step           previous_sample_mv   10.311
step           error_20ns_mv        0.0287
step           error_45ns_mv        0.0344
step           slew_ns              4.5597
step           cm_peak_mv           44.305                  met cm_peak (at most 100 mV)
step           cm_end_mv            0.52927
step           fold_peak_v          0.70985
step                                                        **run failed**: row cm_end: not measured
ota_ac         op_out_diff_mv       -0.00012908
ota_ac         op_out_cm_mv         22.502
ota_ac         op_in_cm_mv          8.3565
ota_ac         dc_gain_db           76.458                  met dc_gain (at least 70 dB)
ota_ac         unity_hz             1.9125e+08
ota_ac         gbw_mhz              191.25
loop           fc                   1.2758e+08..1.2758e+08
loop           phc                  -107.02..-107.02
loop           lowgain              74.319..74.319
loop           phase_margin_deg     72.979                  met phase_margin (at least 55 deg)
loop           crossover_mhz        127.58
loop           loop_gain_1k_db      74.319
loop           op_out_mv            0.21486
loop           op_top_mv            0.20083
cm_loop        fc                   1.616e+07
cm_loop        phc                  -87.883..-87.883
cm_loop        lowgain              23.192
cm_loop        phase_margin_deg     92.117                  met cm_phase_margin (at least 45 deg)
cm_loop        crossover_mhz        16.16
cm_loop        loop_gain_1k_db      23.192
cm_loop        op_out_mv            0.39605
cm_loop        op_top_mv            8.1945
cm1_loop       loop_gain_peak_db    -19.403                 met cm1_gain_margin (at most -6 dB)
level_shifter  delay_rise           7.5864e-10
level_shifter  delay_fall           6.2004e-10
level_shifter  slew_rise            4.4852e-10
level_shifter  slew_fall            4.3138e-10
level_shifter  delay_rise_ns        0.75864
level_shifter  delay_fall_ns        0.62004
level_shifter  slew_rise_ns         0.44852
level_shifter  slew_fall_ns         0.43138
level_shifter  idle_high            -1.9837e-12
level_shifter  idle_low             -3.1814e-12
level_shifter  idle_ua              3.1814e-06
level_shifter  supply               -2.5369e-05
level_shifter  vddio_uw             76.106
sampler        ron_in_0v4_ohm       84.873
sampler        ron_in_0v6_ohm       92.638
sampler        ron_in_0v8_ohm       103.24
sampler        ron_spread_ohm       18.368
sampler        ron_flip_0v4_ohm     84.844
sampler        ron_flip_0v6_ohm     92.596
sampler        ron_flip_0v8_ohm     103.18
sampler        ron_flip_spread_ohm  18.332
sampler        ron_in_n_0v6_ohm     92.641
sampler        ron_flip_n_0v6_ohm   92.599
sampler        ron_top_ohm          21.956
sampler        cp_top_ff            37.402
trim_dac       lsb_ua               2.508
trim_dac       iunit_ua             1.254
trim_dac       dnl_max_lsb          0.0011209
trim_dac       midscale_step_ua     2.5108
trim_dac       midscale_dnl_lsb     0.0011209
trim_dac       v_iref               0.74237
trim_dac       c_foldp_ff           12.643
trim_dac       c_foldn_ff           13.221
=============  ===================  ======================  ===================================================================

passives_wcs
~~~~~~~~~~~~

=============  ===================  ======================  ===================================================================
Bench          Figure               Value                   Row
=============  ===================  ======================  ===================================================================
step           sampled              -0.4..0.4
step           previous             -0.4..0.4
step           atstart              -0.40899..0.40521
step           atend                -0.39949..0.39999
step           cmatend              2.1217e-05..7.3247e-05
step           sampled7             0.4
step           at20                 0.4
step           at45                 0.39998
step           settle_ns            9.0155                  met settling, settling_split (at most 20 ns)
step           hold_error_mv        0.5145                  met sample_hold, sample_hold_split, sample_hold_tt (at most 0.8 mV)
step           previous_sample_mv   8.99
step           error_20ns_mv        0.0028
step           error_45ns_mv        0.0242
step           slew_ns              5.0955
step           cm_peak_mv           40.307                  met cm_peak (at most 100 mV)
step           cm_end_mv            0.073247
step           fold_peak_v          0.70327
step                                                        **run failed**: row cm_end: not measured
ota_ac         op_out_diff_mv       -0.00031598
ota_ac         op_out_cm_mv         21.264
ota_ac         op_in_cm_mv          8.439
ota_ac         dc_gain_db           75.976                  met dc_gain (at least 70 dB)
ota_ac         unity_hz             1.7764e+08
ota_ac         gbw_mhz              177.64
loop           fc                   1.1816e+08..1.1816e+08
loop           phc                  -102.25..-102.25
loop           lowgain              73.825..73.826
loop           phase_margin_deg     77.748                  met phase_margin (at least 55 deg)
loop           crossover_mhz        118.16
loop           loop_gain_1k_db      73.825
loop           op_out_mv            0.21594
loop           op_top_mv            0.20181
cm_loop        fc                   1.3225e+07
cm_loop        phc                  -87.113..-87.113
cm_loop        lowgain              22.642
cm_loop        phase_margin_deg     92.887                  met cm_phase_margin (at least 45 deg)
cm_loop        crossover_mhz        13.225
cm_loop        loop_gain_1k_db      22.642
cm_loop        op_out_mv            3.2227
cm_loop        op_top_mv            8.3693
cm1_loop       loop_gain_peak_db    -19.707                 met cm1_gain_margin (at most -6 dB)
level_shifter  delay_rise           7.5076e-10
level_shifter  delay_fall           6.7197e-10
level_shifter  slew_rise            4.5198e-10
level_shifter  slew_fall            4.4308e-10
level_shifter  delay_rise_ns        0.75076
level_shifter  delay_fall_ns        0.67197
level_shifter  slew_rise_ns         0.45198
level_shifter  slew_fall_ns         0.44308
level_shifter  idle_high            -2.5374e-12
level_shifter  idle_low             -4.7327e-12
level_shifter  idle_ua              4.7327e-06
level_shifter  supply               -3.0334e-05
level_shifter  vddio_uw             100.1
sampler        ron_in_0v4_ohm       78.434
sampler        ron_in_0v6_ohm       83.893
sampler        ron_in_0v8_ohm       90.991
sampler        ron_spread_ohm       12.557
sampler        ron_flip_0v4_ohm     78.415
sampler        ron_flip_0v6_ohm     83.867
sampler        ron_flip_0v8_ohm     90.954
sampler        ron_flip_spread_ohm  12.539
sampler        ron_in_n_0v6_ohm     83.895
sampler        ron_flip_n_0v6_ohm   83.869
sampler        ron_top_ohm          29.104
sampler        cp_top_ff            38.293
trim_dac       lsb_ua               2.5016
trim_dac       iunit_ua             1.2508
trim_dac       dnl_max_lsb          0.0013636
trim_dac       midscale_step_ua     2.505
trim_dac       midscale_dnl_lsb     0.0013636
trim_dac       v_iref               0.62237
trim_dac       c_foldp_ff           13.272
trim_dac       c_foldn_ff           13.837
=============  ===================  ======================  ===================================================================

passives_bcs
~~~~~~~~~~~~

=============  ===================  ======================  ===================================================================
Bench          Figure               Value                   Row
=============  ===================  ======================  ===================================================================
step           sampled              -0.4..0.4
step           previous             -0.4..0.4
step           atstart              -0.41314..0.4072
step           atend                -0.39956..0.39995
step           cmatend              0.0049265..0.0051169
step           sampled7             0.4
step           at20                 0.39996
step           at45                 0.39994
step           settle_ns            8.8993                  met settling, settling_split (at most 20 ns)
step           hold_error_mv        0.4389                  met sample_hold, sample_hold_split, sample_hold_tt (at most 0.8 mV)
step           previous_sample_mv   13.145
step           error_20ns_mv        0.0438
step           error_45ns_mv        0.0593
step           slew_ns              6.2007
step           cm_peak_mv           39.726                  met cm_peak (at most 100 mV)
step           cm_end_mv            5.1169                  met cm_end (at most 20 mV)
step           fold_peak_v          0.69697
ota_ac         op_out_diff_mv       -3.3648e-05
ota_ac         op_out_cm_mv         19.232
ota_ac         op_in_cm_mv          7.8815
ota_ac         dc_gain_db           76.115                  met dc_gain (at least 70 dB)
ota_ac         unity_hz             1.9022e+08
ota_ac         gbw_mhz              190.22
loop           fc                   1.2771e+08..1.2771e+08
loop           phc                  -113.31..-113.31
loop           lowgain              74.037..74.037
loop           phase_margin_deg     66.691                  met phase_margin (at least 55 deg)
loop           crossover_mhz        127.71
loop           loop_gain_1k_db      74.037
loop           op_out_mv            0.21347
loop           op_top_mv            0.20086
cm_loop        fc                   1.5919e+07
cm_loop        phc                  -88.527..-88.527
cm_loop        lowgain              22.538
cm_loop        phase_margin_deg     91.473                  met cm_phase_margin (at least 45 deg)
cm_loop        crossover_mhz        15.919
cm_loop        loop_gain_1k_db      22.538
cm_loop        op_out_mv            5.6558
cm_loop        op_top_mv            7.7792
cm1_loop       loop_gain_peak_db    -19.138                 met cm1_gain_margin (at most -6 dB)
level_shifter  delay_rise           6.9659e-10
level_shifter  delay_fall           6.2347e-10
level_shifter  slew_rise            3.7615e-10
level_shifter  slew_fall            3.7442e-10
level_shifter  delay_rise_ns        0.69659
level_shifter  delay_fall_ns        0.62347
level_shifter  slew_rise_ns         0.37615
level_shifter  slew_fall_ns         0.37442
level_shifter  idle_high            -2.5374e-12
level_shifter  idle_low             -4.7327e-12
level_shifter  idle_ua              4.7327e-06
level_shifter  supply               -2.6091e-05
level_shifter  vddio_uw             86.101
sampler        ron_in_0v4_ohm       78.434
sampler        ron_in_0v6_ohm       83.893
sampler        ron_in_0v8_ohm       90.991
sampler        ron_spread_ohm       12.557
sampler        ron_flip_0v4_ohm     78.415
sampler        ron_flip_0v6_ohm     83.867
sampler        ron_flip_0v8_ohm     90.954
sampler        ron_flip_spread_ohm  12.539
sampler        ron_in_n_0v6_ohm     83.895
sampler        ron_flip_n_0v6_ohm   83.869
sampler        ron_top_ohm          29.104
sampler        cp_top_ff            36.232
trim_dac       lsb_ua               2.5016
trim_dac       iunit_ua             1.2508
trim_dac       dnl_max_lsb          0.0013636
trim_dac       midscale_step_ua     2.505
trim_dac       midscale_dnl_lsb     0.0013636
trim_dac       v_iref               0.62237
trim_dac       c_foldp_ff           12.141
trim_dac       c_foldn_ff           12.761
=============  ===================  ======================  ===================================================================

.. generated figures end
