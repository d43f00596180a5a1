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
(4 unless given, for example ``make crossings SWEEP_JOBS=2``). The sweep holds 35 runs. The run
recorded below, at two runs at once, took 2.5 minutes of wall time and 5 minutes of CPU time, most of it
in the step bench.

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

A bench of signoff/hamsa.toml joins the sweep when its name is added to CROSSING_BENCHES (for example
the first-stage common-mode loop bench, cm1_loop). A block bench that signoff/hamsa.toml does not list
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

The run recorded below (2026-12-25, commit cb8135f) was made in a clone of that commit in which only the
files of ``make crossings`` and ``make mismatch`` were added or changed, so the design is the commit's
and the uncommitted changes are those files. In that run fast_hot_low is the one crossing that misses
rows, and there the macro stops working as a sample-and-hold to 0.1%. The OTA's DC gain falls to 60.1 dB
(row dc_gain, at least 70 dB) and the hold loop's gain at 1 kHz to 56.7 dB, against 75.7 to 79.0 dB at
the other crossings. The step does not settle. Its error is still above 0.8 mV at the end of the worst
hold, where settle_ns reads the whole 21.85 ns window, and the held value is 1.49 mV from the sample (row
sample_hold, at most 0.8 mV). In the long seventh hold the error is 0.77 mV after 20 ns and 0.76 mV after
45 ns. The output comes to rest short of the sample rather than settling late. The cause has not been
analysed. The miss is neither mended nor kept as a row yet, and stands open. Every other row is met at
every crossing. The distance from the previous sample at the start of hold (previous_sample_mv) lies
between 14.9 and 28.5 mV and exceeds the design review's 20 mV at four crossings, as at the locked
corners, which the open item previous_sample covers.

.. generated figures begin

The figures below are from one run of ``make crossings`` on 2026-12-25, at commit cb8135f, with uncommitted changes in the working tree. scripts/collect.tcl writes them into this document from the run's logs, and the next run replaces them.

slow_cold_high
~~~~~~~~~~~~~~

=============  ===================  ======================  ===================================================================
Bench          Figure               Value                   Row
=============  ===================  ======================  ===================================================================
step           sampled              -0.4..0.4
step           previous             -0.4..0.4
step           atstart              -0.39964..0.42026
step           atend                -0.3996..0.39992
step           sampled7             0.4
step           at20                 0.3999
step           at45                 0.4
step           settle_ns            17.015                  met settling, settling_split (at most 20 ns)
step           hold_error_mv        0.3984                  met sample_hold, sample_hold_split, sample_hold_tt (at most 0.8 mV)
step           previous_sample_mv   20.265
step           error_20ns_mv        0.0964
step           error_45ns_mv        0.0001
ota_ac         op_out_diff_mv       0.00029033
ota_ac         op_out_cm_mv         29.15
ota_ac         op_in_cm_mv          2.392
ota_ac         dc_gain_db           81.018                  met dc_gain (at least 70 dB)
ota_ac         unity_mhz            3.8582e+08
ota_ac         gbw_mhz              385.82
loop           fc                   2.9374e+08..2.9377e+08
loop           phc                  -119.26..-119.25
loop           lowgain              78.994..78.994
loop           phase_margin_deg     60.744                  met phase_margin (at least 55 deg)
loop           crossover_mhz        293.74
loop           loop_gain_1k_db      78.994
loop           op_out_mv            0.16891
loop           op_top_mv            0.16437
cm_loop        fc                   1.952e+07..1.952e+07
cm_loop        phc                  -82.24..-82.24
cm_loop        lowgain              26.23..26.23
cm_loop        phase_margin_deg     97.76                   met cm_phase_margin (at least 45 deg)
cm_loop        crossover_mhz        19.52
cm_loop        loop_gain_1k_db      26.23
cm_loop        op_out_mv            9.1285
cm_loop        op_top_mv            2.3756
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

=============  ===================  ======================  ==========================================================================
Bench          Figure               Value                   Row
=============  ===================  ======================  ==========================================================================
step           sampled              -0.4..0.4
step           previous             -0.4..0.4
step           atstart              -0.39196..0.41487
step           atend                -0.39856..0.39925
step           sampled7             0.4
step           at20                 0.39923
step           at45                 0.39924
step           settle_ns            21.845                  **missed** settling, settling_split (at most 20 ns)
step           hold_error_mv        1.4889                  **missed** sample_hold, sample_hold_split, sample_hold_tt (at most 0.8 mV)
step           previous_sample_mv   14.871
step           error_20ns_mv        0.7662
step           error_45ns_mv        0.7601
ota_ac         op_out_diff_mv       -4.3998e-09
ota_ac         op_out_cm_mv         35.004
ota_ac         op_in_cm_mv          19.079
ota_ac         dc_gain_db           60.069                  **missed** dc_gain (at least 70 dB)
ota_ac         unity_mhz            2.2452e+08
ota_ac         gbw_mhz              224.51
loop           fc                   1.6665e+08..1.6666e+08
loop           phc                  -119.29..-119.29
loop           lowgain              56.659
loop           phase_margin_deg     60.707                  met phase_margin (at least 55 deg)
loop           crossover_mhz        166.65
loop           loop_gain_1k_db      56.659
loop           op_out_mv            0.30734
loop           op_top_mv            0.24918
cm_loop        fc                   1.851e+07..1.851e+07
cm_loop        phc                  -84.351..-84.351
cm_loop        lowgain              22.798
cm_loop        phase_margin_deg     95.649                  met cm_phase_margin (at least 45 deg)
cm_loop        crossover_mhz        18.51
cm_loop        loop_gain_1k_db      22.798
cm_loop        op_out_mv            5.1352
cm_loop        op_top_mv            18.352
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
=============  ===================  ======================  ==========================================================================

high_vdd_low_vddio
~~~~~~~~~~~~~~~~~~

=============  ===================  ======================  ===================================================================
Bench          Figure               Value                   Row
=============  ===================  ======================  ===================================================================
step           sampled              -0.4..0.4
step           previous             -0.4..0.4
step           atstart              -0.40227..0.42407
step           atend                -0.39942..0.39989
step           sampled7             0.4
step           at20                 0.39985
step           at45                 0.39995
step           settle_ns            14.5                    met settling, settling_split (at most 20 ns)
step           hold_error_mv        0.5972                  met sample_hold, sample_hold_split, sample_hold_tt (at most 0.8 mV)
step           previous_sample_mv   24.073
step           error_20ns_mv        0.1549
step           error_45ns_mv        0.0499
ota_ac         op_out_diff_mv       -2.1769e-09
ota_ac         op_out_cm_mv         33.507
ota_ac         op_in_cm_mv          6.2335
ota_ac         dc_gain_db           78.541                  met dc_gain (at least 70 dB)
ota_ac         unity_mhz            3.2377e+08
ota_ac         gbw_mhz              323.77
loop           fc                   2.3931e+08..2.3933e+08
loop           phc                  -116..-116
loop           lowgain              76.3..76.3
loop           phase_margin_deg     63.998                  met phase_margin (at least 55 deg)
loop           crossover_mhz        239.31
loop           loop_gain_1k_db      76.3
loop           op_out_mv            0.20989
loop           op_top_mv            0.19626
cm_loop        fc                   2.1279e+07..2.1279e+07
cm_loop        phc                  -83.317..-83.317
cm_loop        lowgain              25.705
cm_loop        phase_margin_deg     96.683                  met cm_phase_margin (at least 45 deg)
cm_loop        crossover_mhz        21.279
cm_loop        loop_gain_1k_db      25.705
cm_loop        op_out_mv            10.75
cm_loop        op_top_mv            6.0737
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
step           atstart              -0.40013..0.42054
step           atend                -0.39945..0.39988
step           sampled7             0.4
step           at20                 0.39978
step           at45                 0.39996
step           settle_ns            18.264                  met settling, settling_split (at most 20 ns)
step           hold_error_mv        0.5607                  met sample_hold, sample_hold_split, sample_hold_tt (at most 0.8 mV)
step           previous_sample_mv   20.536
step           error_20ns_mv        0.2172
step           error_45ns_mv        0.0383
ota_ac         op_out_diff_mv       2.2202e-05
ota_ac         op_out_cm_mv         31.361
ota_ac         op_in_cm_mv          6.425
ota_ac         dc_gain_db           78.006                  met dc_gain (at least 70 dB)
ota_ac         unity_mhz            3.2891e+08
ota_ac         gbw_mhz              328.91
loop           fc                   2.4543e+08..2.4545e+08
loop           phc                  -114.89..-114.88
loop           lowgain              75.729..75.729
loop           phase_margin_deg     65.111                  met phase_margin (at least 55 deg)
loop           crossover_mhz        245.43
loop           loop_gain_1k_db      75.729
loop           op_out_mv            0.21147
loop           op_top_mv            0.1976
cm_loop        fc                   1.7879e+07..1.7879e+07
cm_loop        phc                  -82.709..-82.709
cm_loop        lowgain              25.198
cm_loop        phase_margin_deg     97.291                  met cm_phase_margin (at least 45 deg)
cm_loop        crossover_mhz        17.879
cm_loop        loop_gain_1k_db      25.198
cm_loop        op_out_mv            7.5388
cm_loop        op_top_mv            6.356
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
step           atstart              -0.40435..0.42853
step           atend                -0.39945..0.39996
step           sampled7             0.4
step           at20                 0.39993
step           at45                 0.40001
step           settle_ns            14.272                  met settling, settling_split (at most 20 ns)
step           hold_error_mv        0.5672                  met sample_hold, sample_hold_split, sample_hold_tt (at most 0.8 mV)
step           previous_sample_mv   28.527
step           error_20ns_mv        0.0714
step           error_45ns_mv        0.0088
ota_ac         op_out_diff_mv       9.103e-05
ota_ac         op_out_cm_mv         30.241
ota_ac         op_in_cm_mv          5.9563
ota_ac         dc_gain_db           78.205                  met dc_gain (at least 70 dB)
ota_ac         unity_mhz            2.8712e+08
ota_ac         gbw_mhz              287.12
loop           fc                   2.1085e+08..2.1087e+08
loop           phc                  -117.85..-117.85
loop           lowgain              75.988..75.988
loop           phase_margin_deg     62.151                  met phase_margin (at least 55 deg)
loop           crossover_mhz        210.85
loop           loop_gain_1k_db      75.988
loop           op_out_mv            0.20849
loop           op_top_mv            0.19539
cm_loop        fc                   2.111e+07..2.111e+07
cm_loop        phc                  -84.664..-84.664
cm_loop        lowgain              25.093
cm_loop        phase_margin_deg     95.336                  met cm_phase_margin (at least 45 deg)
cm_loop        crossover_mhz        21.11
cm_loop        loop_gain_1k_db      25.093
cm_loop        op_out_mv            6.2549
cm_loop        op_top_mv            5.8548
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
