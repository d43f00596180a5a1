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
row that was measured is met at every crossing. An earlier run on commit 0f23614 had entered two step
runs as run failed, because signoff took a cm_end far under its 20 mV limit for one printed without its
unit's prefix. The step bench now carries ``as_printed = ["cm_end_mv"]``, and in the run below cm_end is
measured at every crossing. The step settles in 8.4 to 12.5 ns (fast_hot_low the slowest) with a held
error of 0.45 to 0.66 mV (fast_hot_low the largest), the OTA's DC gain lies between 71.0 dB
(fast_hot_low) and 79.0 dB, and the hold loop keeps 62.6 to 77.3 degrees at a crossover of 106 to
131 MHz. The output common mode peaks 41 to 51 mV from vcm in hold and ends it 1.6 to 9.0 mV off. The
distance from the previous sample at the start of hold (previous_sample_mv) lies between 12.0 and
14.6 mV, under the design review's 20 mV.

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

The figures below are from one run of ``make crossings`` on 2026-12-25, at commit 2c1aceb. scripts/collect.tcl writes them into this document from the run's logs, and the next run replaces them.

slow_cold_high
~~~~~~~~~~~~~~

=============  ===================  ======================  ===================================================================
Bench          Figure               Value                   Row
=============  ===================  ======================  ===================================================================
step           sampled              -0.4..0.4
step           previous             -0.4..0.4
step           atstart              -0.40285..0.41284
step           atend                -0.39955..0.40005
step           cmatend              0.0082211..0.0090053
step           sampled7             0.4
step           at20                 0.40004
step           at45                 0.40006
step           io_power_avg         0.00014366
step           settle_ns            10.266                  met settling, settling_split (at most 20 ns)
step           hold_error_mv        0.4493                  met sample_hold, sample_hold_split, sample_hold_tt (at most 0.8 mV)
step           previous_sample_mv   12.844                  met previous_sample (at most 20 mV)
step           error_20ns_mv        0.0415
step           error_45ns_mv        0.0629
step           slew_ns              6.3065
step           cm_peak_mv           49.128                  met cm_peak (at most 100 mV)
step           cm_end_mv            9.0053                  met cm_end (at most 20 mV)
step           fold_peak_v          0.77889
step           vddio_uw             143.66                  met vddio_power (at most 200 uW)
ota_ac         op_out_diff_mv       -0.00051842
ota_ac         op_out_cm_mv         20.796
ota_ac         op_in_cm_mv          3.3453
ota_ac         dc_gain_db           78.976                  met dc_gain (at least 70 dB)
ota_ac         unity_hz             1.9831e+08
ota_ac         gbw_mhz              198.31
loop           fc                   1.3082e+08..1.3082e+08
loop           phc                  -102.67..-102.67
loop           lowgain              76.917
loop           phase_margin_deg     77.326                  met phase_margin (at least 55 deg)
loop           crossover_mhz        130.82
loop           loop_gain_1k_db      76.917
loop           op_out_mv            0.20443
loop           op_top_mv            0.19886
cm_loop        fc                   2.0242e+07
cm_loop        phc                  -92.911..-92.911
cm_loop        lowgain              24.148
cm_loop        phase_margin_deg     87.089                  met cm_phase_margin (at least 45 deg)
cm_loop        crossover_mhz        20.242
cm_loop        loop_gain_1k_db      24.148
cm_loop        op_out_mv            5.2656
cm_loop        op_top_mv            3.3291
cm1_loop       loop_gain_peak_db    -10.919                 met cm1_gain_margin (at most -6 dB)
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
sampler        ron_top_diff_ohm     13.102
sampler        cp_top_ff            37.939
trim_dac       lsb_ua               1.9305
trim_dac       iunit_ua             0.96526
trim_dac       dnl_max_lsb          0.0018015
trim_dac       midscale_step_ua     1.934
trim_dac       midscale_dnl_lsb     0.0018015
trim_dac       v_iref               0.36553
trim_dac       c_foldp_ff           13.288
trim_dac       c_foldn_ff           13.499
=============  ===================  ======================  ===================================================================

fast_hot_low
~~~~~~~~~~~~

=============  ===================  ======================  ===================================================================
Bench          Figure               Value                   Row
=============  ===================  ======================  ===================================================================
step           sampled              -0.4..0.4
step           previous             -0.4..0.4
step           atstart              -0.4034..0.41223
step           atend                -0.39934..0.39983
step           cmatend              0.00026834..0.0016228
step           sampled7             0.4
step           at20                 0.39982
step           at45                 0.39982
step           io_power_avg         9.7174e-05
step           settle_ns            12.515                  met settling, settling_split (at most 20 ns)
step           hold_error_mv        0.6648                  met sample_hold, sample_hold_split, sample_hold_tt (at most 0.8 mV)
step           previous_sample_mv   12.229                  met previous_sample (at most 20 mV)
step           error_20ns_mv        0.1776
step           error_45ns_mv        0.1767
step           slew_ns              5.2549
step           cm_peak_mv           43.537                  met cm_peak (at most 100 mV)
step           cm_end_mv            1.6228                  met cm_end (at most 20 mV)
step           fold_peak_v          0.60226
step           vddio_uw             97.174                  met vddio_power (at most 200 uW)
ota_ac         op_out_diff_mv       -5.4344e-05
ota_ac         op_out_cm_mv         15.463
ota_ac         op_in_cm_mv          23.148
ota_ac         dc_gain_db           71.013                  met dc_gain (at least 70 dB)
ota_ac         unity_hz             1.553e+08
ota_ac         gbw_mhz              155.3
loop           fc                   1.0621e+08..1.0621e+08
loop           phc                  -117.43..-117.43
loop           lowgain              68.239
loop           phase_margin_deg     62.572                  met phase_margin (at least 55 deg)
loop           crossover_mhz        106.21
loop           loop_gain_1k_db      68.239
loop           op_out_mv            0.22096
loop           op_top_mv            0.18316
cm_loop        fc                   1.9402e+07..1.9402e+07
cm_loop        phc                  -94.337..-94.337
cm_loop        lowgain              21.558
cm_loop        phase_margin_deg     85.663                  met cm_phase_margin (at least 45 deg)
cm_loop        crossover_mhz        19.402
cm_loop        loop_gain_1k_db      21.558
cm_loop        op_out_mv            0.9502
cm_loop        op_top_mv            22.391
cm1_loop       loop_gain_peak_db    -10.711                 met cm1_gain_margin (at most -6 dB)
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
sampler        ron_top_diff_ohm     20.881
sampler        cp_top_ff            35.852
trim_dac       lsb_ua               1.0376
trim_dac       iunit_ua             0.51878
trim_dac       dnl_max_lsb          0.00011723
trim_dac       midscale_step_ua     1.0376
trim_dac       midscale_dnl_lsb     -1.0611e-06
trim_dac       v_iref               0.45198
trim_dac       c_foldp_ff           12.445
trim_dac       c_foldn_ff           12.658
=============  ===================  ======================  ===================================================================

high_vdd_low_vddio
~~~~~~~~~~~~~~~~~~

=============  ===================  ======================  ===================================================================
Bench          Figure               Value                   Row
=============  ===================  ======================  ===================================================================
step           sampled              -0.4..0.4
step           previous             -0.4..0.4
step           atstart              -0.40275..0.41339
step           atend                -0.39947..0.4
step           cmatend              0.0065073..0.0066797
step           sampled7             0.4
step           at20                 0.39999
step           at45                 0.40001
step           io_power_avg         9.5142e-05
step           settle_ns            8.4026                  met settling, settling_split (at most 20 ns)
step           hold_error_mv        0.5334                  met sample_hold, sample_hold_split, sample_hold_tt (at most 0.8 mV)
step           previous_sample_mv   13.388                  met previous_sample (at most 20 mV)
step           error_20ns_mv        0.0052
step           error_45ns_mv        0.0078
step           slew_ns              4.6463
step           cm_peak_mv           41.398                  met cm_peak (at most 100 mV)
step           cm_end_mv            6.6797                  met cm_end (at most 20 mV)
step           fold_peak_v          0.70941
step           vddio_uw             95.142                  met vddio_power (at most 200 uW)
ota_ac         op_out_diff_mv       8.4401e-05
ota_ac         op_out_cm_mv         20.795
ota_ac         op_in_cm_mv          8.3565
ota_ac         dc_gain_db           76.641                  met dc_gain (at least 70 dB)
ota_ac         unity_hz             1.8752e+08
ota_ac         gbw_mhz              187.52
loop           fc                   1.2576e+08..1.2576e+08
loop           phc                  -109.4..-109.4
loop           lowgain              74.413..74.413
loop           phase_margin_deg     70.599                  met phase_margin (at least 55 deg)
loop           crossover_mhz        125.76
loop           loop_gain_1k_db      74.413
loop           op_out_mv            0.21872
loop           op_top_mv            0.20495
cm_loop        fc                   2.1029e+07..2.1029e+07
cm_loop        phc                  -94.022..-94.022
cm_loop        lowgain              23.142..23.142
cm_loop        phase_margin_deg     85.978                  met cm_phase_margin (at least 45 deg)
cm_loop        crossover_mhz        21.029
cm_loop        loop_gain_1k_db      23.142
cm_loop        op_out_mv            4.7455
cm_loop        op_top_mv            8.1948
cm1_loop       loop_gain_peak_db    -10.726                 met cm1_gain_margin (at most -6 dB)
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
sampler        ron_top_diff_ohm     12.358
sampler        cp_top_ff            36.962
trim_dac       lsb_ua               1.5309
trim_dac       iunit_ua             0.76546
trim_dac       dnl_max_lsb          0.0010886
trim_dac       midscale_step_ua     1.5326
trim_dac       midscale_dnl_lsb     0.0010886
trim_dac       v_iref               0.51544
trim_dac       c_foldp_ff           12.681
trim_dac       c_foldn_ff           12.917
=============  ===================  ======================  ===================================================================

passives_wcs
~~~~~~~~~~~~

=============  ===================  ======================  ===================================================================
Bench          Figure               Value                   Row
=============  ===================  ======================  ===================================================================
step           sampled              -0.4..0.4
step           previous             -0.4..0.4
step           atstart              -0.40188..0.412
step           atend                -0.39945..0.40001
step           cmatend              0.0039497..0.003992
step           sampled7             0.4
step           at20                 0.4
step           at45                 0.40002
step           io_power_avg         0.00012207
step           settle_ns            9.3718                  met settling, settling_split (at most 20 ns)
step           hold_error_mv        0.5511                  met sample_hold, sample_hold_split, sample_hold_tt (at most 0.8 mV)
step           previous_sample_mv   11.997                  met previous_sample (at most 20 mV)
step           error_20ns_mv        0.0014
step           error_45ns_mv        0.0208
step           slew_ns              5.1754
step           cm_peak_mv           42.81                   met cm_peak (at most 100 mV)
step           cm_end_mv            3.992                   met cm_end (at most 20 mV)
step           fold_peak_v          0.70221
step           vddio_uw             122.07                  met vddio_power (at most 200 uW)
ota_ac         op_out_diff_mv       1.1722e-05
ota_ac         op_out_cm_mv         18.602
ota_ac         op_in_cm_mv          8.439
ota_ac         dc_gain_db           75.977                  met dc_gain (at least 70 dB)
ota_ac         unity_hz             1.736e+08
ota_ac         gbw_mhz              173.6
loop           fc                   1.1631e+08..1.1632e+08
loop           phc                  -104.52..-104.52
loop           lowgain              73.741
loop           phase_margin_deg     75.475                  met phase_margin (at least 55 deg)
loop           crossover_mhz        116.31
loop           loop_gain_1k_db      73.741
loop           op_out_mv            0.23794
loop           op_top_mv            0.22301
cm_loop        fc                   1.8363e+07
cm_loop        phc                  -92.398..-92.398
cm_loop        lowgain              22.783
cm_loop        phase_margin_deg     87.602                  met cm_phase_margin (at least 45 deg)
cm_loop        crossover_mhz        18.363
cm_loop        loop_gain_1k_db      22.783
cm_loop        op_out_mv            1.1252
cm_loop        op_top_mv            8.3689
cm1_loop       loop_gain_peak_db    -10.736                 met cm1_gain_margin (at most -6 dB)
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
sampler        ron_top_diff_ohm     16.319
sampler        cp_top_ff            37.853
trim_dac       lsb_ua               1.7571
trim_dac       iunit_ua             0.87853
trim_dac       dnl_max_lsb          0.0012597
trim_dac       midscale_step_ua     1.7593
trim_dac       midscale_dnl_lsb     0.0012597
trim_dac       v_iref               0.32364
trim_dac       c_foldp_ff           13.338
trim_dac       c_foldn_ff           13.567
=============  ===================  ======================  ===================================================================

passives_bcs
~~~~~~~~~~~~

=============  ===================  ======================  ===================================================================
Bench          Figure               Value                   Row
=============  ===================  ======================  ===================================================================
step           sampled              -0.4..0.4
step           previous             -0.4..0.4
step           atstart              -0.40546..0.41465
step           atend                -0.39953..0.39997
step           cmatend              0.0049106..0.0051703
step           sampled7             0.4
step           at20                 0.39997
step           at45                 0.39998
step           io_power_avg         0.00011536
step           settle_ns            10.62                   met settling, settling_split (at most 20 ns)
step           hold_error_mv        0.4712                  met sample_hold, sample_hold_split, sample_hold_tt (at most 0.8 mV)
step           previous_sample_mv   14.649                  met previous_sample (at most 20 mV)
step           error_20ns_mv        0.0332
step           error_45ns_mv        0.0223
step           slew_ns              6.5594
step           cm_peak_mv           50.622                  met cm_peak (at most 100 mV)
step           cm_end_mv            5.1703                  met cm_end (at most 20 mV)
step           fold_peak_v          0.69423
step           vddio_uw             115.36                  met vddio_power (at most 200 uW)
ota_ac         op_out_diff_mv       -3.8327e-05
ota_ac         op_out_cm_mv         17.25
ota_ac         op_in_cm_mv          7.8815
ota_ac         dc_gain_db           76.109                  met dc_gain (at least 70 dB)
ota_ac         unity_hz             1.8615e+08
ota_ac         gbw_mhz              186.15
loop           fc                   1.2553e+08..1.2554e+08
loop           phc                  -115.64..-115.64
loop           lowgain              73.973
loop           phase_margin_deg     64.359                  met phase_margin (at least 55 deg)
loop           crossover_mhz        125.53
loop           loop_gain_1k_db      73.973
loop           op_out_mv            0.17761
loop           op_top_mv            0.1657
cm_loop        fc                   2.24e+07..2.24e+07
cm_loop        phc                  -95.109..-95.109
cm_loop        lowgain              22.808
cm_loop        phase_margin_deg     84.891                  met cm_phase_margin (at least 45 deg)
cm_loop        crossover_mhz        22.4
cm_loop        loop_gain_1k_db      22.808
cm_loop        op_out_mv            4.2653
cm_loop        op_top_mv            7.779
cm1_loop       loop_gain_peak_db    -10.807                 met cm1_gain_margin (at most -6 dB)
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
sampler        ron_top_diff_ohm     16.319
sampler        cp_top_ff            35.792
trim_dac       lsb_ua               1.2223
trim_dac       iunit_ua             0.61114
trim_dac       dnl_max_lsb          0.0012896
trim_dac       midscale_step_ua     1.2239
trim_dac       midscale_dnl_lsb     0.0012896
trim_dac       v_iref               0.46743
trim_dac       c_foldp_ff           12.132
trim_dac       c_foldn_ff           12.384
=============  ===================  ======================  ===================================================================

.. generated figures end
