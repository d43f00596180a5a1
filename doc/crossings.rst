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

In the run recorded below, on the repaired design, every row is met at every crossing. The step settles
in 6.0 to 10.5 ns (passives_wcs the slowest) with a held error of 0.41 to 0.77 mV (fast_hot_low the
largest), the OTA's DC gain lies between 71.4 dB (fast_hot_low) and 78.9 dB, and the hold loop keeps 68.9
to 85.0 degrees at a crossover of 112 to 138 MHz. The output common mode peaks 41 to 55 mV from vcm in hold
and ends it 0.9 to 15.5 mV off. The distance from the previous sample at the start of hold
(previous_sample_mv) lies between 15.8 and 20.7 mV and exceeds the design review's 20 mV at passives_bcs,
as at ff_cold, which the open item previous_sample covers.

The startup bench is not part of the sweep. Run by hand at fast_hot_low (``signoff sim signoff/hamsa.toml
startup --corner ff_cold --at temp=85 --at vdd=1.08 --at vddio=3.0``), it finds the output common mode
ending each hold 10 to 14 mV below vcm, outside the startup row's 10 mV, and the case is listed in
signoff/pending.

Rows meant for other corners (the tt and ff points at 85 C) add their temperature and supply points to
every corner that ``signoff sim`` runs, so each crossing's step and ota_ac runs also hold those points.
scripts/collect.tcl leaves them out, because a crossing is its own corner alone.

.. generated figures begin

The figures below are from one run of ``make crossings`` on 2026-12-25, at commit 9769486. scripts/collect.tcl writes them into this document from the run's logs, and the next run replaces them.

fast_hot_low
~~~~~~~~~~~~

=============  ===================  ======================  ===================================================================
Bench          Figure               Value                   Row
=============  ===================  ======================  ===================================================================
cm1_loop       loop_gain_peak_db    -18.738                 met cm1_gain_margin (at most -6 dB)
cm_loop        fc                   1.4608e+07
cm_loop        phc                  -87.32..-87.32
cm_loop        lowgain              21.157
cm_loop        phase_margin_deg     92.68                   met cm_phase_margin (at least 45 deg)
cm_loop        crossover_mhz        14.608
cm_loop        loop_gain_1k_db      21.157
cm_loop        op_out_mv            8.4368
cm_loop        op_top_mv            27.993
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
loop           fc                   1.1177e+08..1.1177e+08
loop           phc                  -111.08..-111.08
loop           lowgain              68.382..68.382
loop           phase_margin_deg     68.917                  met phase_margin (at least 55 deg)
loop           crossover_mhz        111.77
loop           loop_gain_1k_db      68.382
loop           op_out_mv            0.31263
loop           op_top_mv            0.24773
ota_ac         op_out_diff_mv       -0.00011112
ota_ac         op_out_cm_mv         20.604
ota_ac         op_in_cm_mv          28.774
ota_ac         dc_gain_db           71.374                  met dc_gain (at least 70 dB)
ota_ac         unity_mhz            1.6607e+08
ota_ac         gbw_mhz              166.07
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
step           sampled              -0.4..0.4
step           previous             -0.4..0.4
step           atstart              -0.40306..0.41807
step           atend                -0.39923..0.39995
step           cmatend              0.012535..0.015474
step           sampled7             0.4
step           at20                 0.39995
step           at45                 0.39995
step           settle_ns            8.965                   met settling, settling_split (at most 20 ns)
step           hold_error_mv        0.7695                  met sample_hold, sample_hold_split, sample_hold_tt (at most 0.8 mV)
step           previous_sample_mv   18.074
step           error_20ns_mv        0.0486
step           error_45ns_mv        0.0535
step           slew_ns              5.1007
step           cm_peak_mv           52.952                  met cm_peak (at most 100 mV)
step           cm_end_mv            15.474                  met cm_end (at most 20 mV)
step           fold_peak_v          0.60904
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
cm1_loop       loop_gain_peak_db    -19.417                 met cm1_gain_margin (at most -6 dB)
cm_loop        fc                   1.6223e+07
cm_loop        phc                  -86.911..-86.911
cm_loop        lowgain              23.203
cm_loop        phase_margin_deg     93.089                  met cm_phase_margin (at least 45 deg)
cm_loop        crossover_mhz        16.223
cm_loop        loop_gain_1k_db      23.203
cm_loop        op_out_mv            0.60514
cm_loop        op_top_mv            9.6327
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
loop           fc                   1.3159e+08..1.3159e+08
loop           phc                  -101.94..-101.94
loop           lowgain              74.258..74.258
loop           phase_margin_deg     78.063                  met phase_margin (at least 55 deg)
loop           crossover_mhz        131.59
loop           loop_gain_1k_db      74.258
loop           op_out_mv            0.21636
loop           op_top_mv            0.20081
ota_ac         op_out_diff_mv       -7.991e-06
ota_ac         op_out_cm_mv         23.298
ota_ac         op_in_cm_mv          9.795
ota_ac         dc_gain_db           76.476                  met dc_gain (at least 70 dB)
ota_ac         unity_mhz            2.0084e+08
ota_ac         gbw_mhz              200.84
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
step           sampled              -0.4..0.4
step           previous             -0.4..0.4
step           atstart              -0.40355..0.4178
step           atend                -0.39947..0.40001
step           cmatend              0.00091157..0.0012945
step           sampled7             0.4
step           at20                 0.40001
step           at45                 0.40001
step           settle_ns            6.042                   met settling, settling_split (at most 20 ns)
step           hold_error_mv        0.5324                  met sample_hold, sample_hold_split, sample_hold_tt (at most 0.8 mV)
step           previous_sample_mv   17.799
step           error_20ns_mv        0.0057
step           error_45ns_mv        0.0122
step           slew_ns              4.4301
step           cm_peak_mv           49.752                  met cm_peak (at most 100 mV)
step           cm_end_mv            1.2945                  met cm_end (at most 20 mV)
step           fold_peak_v          0.71643
trim_dac       lsb_ua               2.508
trim_dac       iunit_ua             1.254
trim_dac       dnl_max_lsb          0.0011209
trim_dac       midscale_step_ua     2.5108
trim_dac       midscale_dnl_lsb     0.0011209
trim_dac       v_iref               0.74237
trim_dac       c_foldp_ff           12.643
trim_dac       c_foldn_ff           13.221
=============  ===================  ======================  ===================================================================

passives_bcs
~~~~~~~~~~~~

=============  ===================  ======================  ===================================================================
Bench          Figure               Value                   Row
=============  ===================  ======================  ===================================================================
cm1_loop       loop_gain_peak_db    -19.14                  met cm1_gain_margin (at most -6 dB)
cm_loop        fc                   1.6015e+07..1.6015e+07
cm_loop        phc                  -87.53..-87.53
cm_loop        lowgain              22.556..22.556
cm_loop        phase_margin_deg     92.47                   met cm_phase_margin (at least 45 deg)
cm_loop        crossover_mhz        16.015
cm_loop        loop_gain_1k_db      22.556
cm_loop        op_out_mv            4.5583
cm_loop        op_top_mv            9.1766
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
loop           fc                   1.3183e+08..1.3183e+08
loop           phc                  -108.2..-108.2
loop           lowgain              73.973..73.973
loop           phase_margin_deg     71.803                  met phase_margin (at least 55 deg)
loop           crossover_mhz        131.83
loop           loop_gain_1k_db      73.973
loop           op_out_mv            0.21534
loop           op_top_mv            0.20085
ota_ac         op_out_diff_mv       4.3912e-05
ota_ac         op_out_cm_mv         20.082
ota_ac         op_in_cm_mv          9.2796
ota_ac         dc_gain_db           76.13                   met dc_gain (at least 70 dB)
ota_ac         unity_mhz            1.9931e+08
ota_ac         gbw_mhz              199.31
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
step           sampled              -0.4..0.4
step           previous             -0.4..0.4
step           atstart              -0.40526..0.42073
step           atend                -0.39947..0.40005
step           cmatend              0.0041226..0.004305
step           sampled7             0.4
step           at20                 0.40004
step           at45                 0.40006
step           settle_ns            8.284                   met settling, settling_split (at most 20 ns)
step           hold_error_mv        0.5311                  met sample_hold, sample_hold_split, sample_hold_tt (at most 0.8 mV)
step           previous_sample_mv   20.729
step           error_20ns_mv        0.0435
step           error_45ns_mv        0.0557
step           slew_ns              4.4635
step           cm_peak_mv           40.955                  met cm_peak (at most 100 mV)
step           cm_end_mv            4.305                   met cm_end (at most 20 mV)
step           fold_peak_v          0.70275
trim_dac       lsb_ua               2.5016
trim_dac       iunit_ua             1.2508
trim_dac       dnl_max_lsb          0.0013636
trim_dac       midscale_step_ua     2.505
trim_dac       midscale_dnl_lsb     0.0013636
trim_dac       v_iref               0.62237
trim_dac       c_foldp_ff           12.141
trim_dac       c_foldn_ff           12.761
=============  ===================  ======================  ===================================================================

passives_wcs
~~~~~~~~~~~~

=============  ===================  ======================  ===================================================================
Bench          Figure               Value                   Row
=============  ===================  ======================  ===================================================================
cm1_loop       loop_gain_peak_db    -19.68                  met cm1_gain_margin (at most -6 dB)
cm_loop        fc                   1.3276e+07..1.3276e+07
cm_loop        phc                  -86.275..-86.275
cm_loop        lowgain              22.654..22.654
cm_loop        phase_margin_deg     93.725                  met cm_phase_margin (at least 45 deg)
cm_loop        crossover_mhz        13.276
cm_loop        loop_gain_1k_db      22.654
cm_loop        op_out_mv            2.1638
cm_loop        op_top_mv            9.8926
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
loop           fc                   1.2186e+08..1.2186e+08
loop           phc                  -97.429..-97.428
loop           lowgain              73.752..73.752
loop           phase_margin_deg     82.571                  met phase_margin (at least 55 deg)
loop           crossover_mhz        121.86
loop           loop_gain_1k_db      73.752
loop           op_out_mv            0.21774
loop           op_top_mv            0.20178
ota_ac         op_out_diff_mv       -9.6983e-05
ota_ac         op_out_cm_mv         22.086
ota_ac         op_in_cm_mv          9.9632
ota_ac         dc_gain_db           75.994                  met dc_gain (at least 70 dB)
ota_ac         unity_mhz            1.8663e+08
ota_ac         gbw_mhz              186.63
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
step           sampled              -0.4..0.4
step           previous             -0.4..0.4
step           atstart              -0.40289..0.41576
step           atend                -0.39949..0.39999
step           cmatend              0.00077879..0.00087718
step           sampled7             0.4
step           at20                 0.39999
step           at45                 0.40001
step           settle_ns            10.452                  met settling, settling_split (at most 20 ns)
step           hold_error_mv        0.5196                  met sample_hold, sample_hold_split, sample_hold_tt (at most 0.8 mV)
step           previous_sample_mv   15.758
step           error_20ns_mv        0.0125
step           error_45ns_mv        0.0056
step           slew_ns              4.9722
step           cm_peak_mv           43.85                   met cm_peak (at most 100 mV)
step           cm_end_mv            0.87718                 met cm_end (at most 20 mV)
step           fold_peak_v          0.70884
trim_dac       lsb_ua               2.5016
trim_dac       iunit_ua             1.2508
trim_dac       dnl_max_lsb          0.0013636
trim_dac       midscale_step_ua     2.505
trim_dac       midscale_dnl_lsb     0.0013636
trim_dac       v_iref               0.62237
trim_dac       c_foldp_ff           13.272
trim_dac       c_foldn_ff           13.837
=============  ===================  ======================  ===================================================================

slow_cold_high
~~~~~~~~~~~~~~

=============  ===================  ======================  ===================================================================
Bench          Figure               Value                   Row
=============  ===================  ======================  ===================================================================
cm1_loop       loop_gain_peak_db    -20.315                 met cm1_gain_margin (at most -6 dB)
cm_loop        fc                   1.5018e+07..1.5018e+07
cm_loop        phc                  -86.67..-86.67
cm_loop        lowgain              24.436..24.436
cm_loop        phase_margin_deg     93.33                   met cm_phase_margin (at least 45 deg)
cm_loop        crossover_mhz        15.018
cm_loop        loop_gain_1k_db      24.436
cm_loop        op_out_mv            2.1781
cm_loop        op_top_mv            3.7223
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
loop           fc                   1.3787e+08..1.3787e+08
loop           phc                  -95.027..-95.026
loop           lowgain              76.933..76.933
loop           phase_margin_deg     84.973                  met phase_margin (at least 55 deg)
loop           crossover_mhz        137.87
loop           loop_gain_1k_db      76.933
loop           op_out_mv            0.17551
loop           op_top_mv            0.17008
ota_ac         op_out_diff_mv       0.00037697
ota_ac         op_out_cm_mv         22.222
ota_ac         op_in_cm_mv          3.7383
ota_ac         dc_gain_db           78.936                  met dc_gain (at least 70 dB)
ota_ac         unity_mhz            2.181e+08
ota_ac         gbw_mhz              218.1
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
step           sampled              -0.4..0.4
step           previous             -0.4..0.4
step           atstart              -0.40345..0.41596
step           atend                -0.3996..0.40001
step           cmatend              0.006526..0.0093455
step           sampled7             0.4
step           at20                 0.40001
step           at45                 0.40004
step           settle_ns            8.6496                  met settling, settling_split (at most 20 ns)
step           hold_error_mv        0.4051                  met sample_hold, sample_hold_split, sample_hold_tt (at most 0.8 mV)
step           previous_sample_mv   15.959
step           error_20ns_mv        0.0115
step           error_45ns_mv        0.0356
step           slew_ns              4.6934
step           cm_peak_mv           54.502                  met cm_peak (at most 100 mV)
step           cm_end_mv            9.3455                  met cm_end (at most 20 mV)
step           fold_peak_v          0.78629
trim_dac       lsb_ua               2.5007
trim_dac       iunit_ua             1.2504
trim_dac       dnl_max_lsb          0.0018217
trim_dac       midscale_step_ua     2.5053
trim_dac       midscale_dnl_lsb     0.0018217
trim_dac       v_iref               0.69009
trim_dac       c_foldp_ff           13.201
trim_dac       c_foldn_ff           13.721
=============  ===================  ======================  ===================================================================

.. generated figures end
