Mismatch
========

The offset trim is judged in CI on 20 mismatch samples at the typical corner, by the rows offset_trimmed
and offset_untrimmed (a stretch row, printed and gating nothing). ``make mismatch`` runs the same trim
bench, the production trim routine in scripts/trim.py, on 50 further samples outside CI. The three-sigma
offset before trim then rests on more draws, and the trim search meets samples that CI never runs.

signoff numbers the samples and uses each number as that sample's ngspice seed (``.option seed`` in its
header). At the default seed, CI runs samples 1 to 20. ``--seed 1000`` numbers them from 10000001 on,
so no sample of this run is one of CI's. The target runs

.. code-block:: sh

   signoff sim signoff/hamsa.toml trim --corner tt --samples 50 --seed 1000 -j 4 --out build/mismatch/signoff

with the sample count, the seed and the number of samples at once taken from MISMATCH_SAMPLES,
MISMATCH_SEED and SWEEP_JOBS in the Makefile (``make mismatch SWEEP_JOBS=2``). signoff takes no
sample count below 2. One sample takes about 75 s of CPU time, so 50 samples at four at once take about
16 minutes.

Every sample must simulate and finish its search. scripts/collect.tcl reads each sample's own output
and signoff's verdicts on the two rows. It writes build/mismatch/samples.csv, with the offset before and
after trim and the trim code of every sample, and the tables below. The target fails when a sample
printed no figures or fewer samples ran than were asked for. A missed row is marked **missed** and does
not fail the target. The three-sigma bounds and the sigma are signoff's own figures for
offset_untrimmed, and the script computes no statistic of its own.

The run recorded below (2026-12-25, commit cb8135f) was made in a clone of that commit in which only the
files of ``make crossings`` and ``make mismatch`` were added or changed, so the design is the commit's.
It ran two samples at once and took 30 minutes of wall time and 60 minutes of CPU time. Every one of the
50 samples simulated and finished its search. The largest offset after trim is 0.245 mV, within row
offset_trimmed (at most 0.5 mV), with codes from 7 to 27. Before trim the sigma is 2.24 mV and the mean
less and plus three sigma reach -6.86 and 6.61 mV, outside the 4 mV of the stretch row.

.. generated figures begin

The figures below are from one run of ``make mismatch`` on 2026-12-25, at commit cb8135f, with uncommitted changes in the working tree. scripts/collect.tcl writes them into this document from the run's logs, and the next run replaces them.

=========================================  ===========  =======================================================
Figure                                     Value        Row
=========================================  ===========  =======================================================
Samples (seed 1000)                        50
Offset before trim, mean less three sigma  -6.8586 mV   **missed** offset_untrimmed (at least -4, at most 4 mV)
Offset before trim, mean plus three sigma  6.6085 mV    **missed** offset_untrimmed (at least -4, at most 4 mV)
Offset before trim, sigma                  2.24 mV
Offset after trim, largest                 0.245379 mV  met offset_trimmed (at most 0.5 mV)
=========================================  ===========  =======================================================

========  ===============  ==============  ====
Sample    Before trim, mV  After trim, mV  Code
========  ===============  ==============  ====
10000001  2.99593          0.14085         10
10000002  0.882757         0.0173519       14
10000003  4.76364          0.235748        7
10000004  3.302            0.0696656       9
10000005  -2.10024         0.0425454       20
10000006  -1.74455         0.216856        19
10000007  -0.563516        0.0760187       17
10000008  -0.622452        0.171421        17
10000009  0.574629         0.106924        15
10000010  -2.54125         0.120742        21
10000011  -0.312848        0.211242        17
10000012  -0.365795        0.0712578       17
10000013  1.46985          0.179052        13
10000014  0.659066         0.174084        15
10000015  -0.162853        0.162853        16
10000016  -2.92197         0.0147315       22
10000017  0.702823         0.184884        15
10000018  -0.30644         0.15597         17
10000019  -2.67474         0.159122        22
10000020  -4.87167         0.124872        26
10000021  0.15491          0.15491         16
10000022  -0.318509        0.198993        17
10000023  2.17475          0.236495        12
10000024  3.5525           0.106244        9
10000025  -0.179663        0.179663        16
10000026  4.55995          0.153503        7
10000027  -0.533581        0.0551409       17
10000028  -6.0014          0.0821208       27
10000029  2.50623          0.19715         11
10000030  0.865136         0.207583        14
10000031  -2.52437         0.0743291       21
10000032  2.12935          0.234359        12
10000033  2.25474          0.182879        11
10000034  -1.04188         0.0586941       18
10000035  0.0878882        0.0878882       16
10000036  -0.943455        0.0732239       18
10000037  0.259121         0.230739        15
10000038  -3.52743         0.1719          23
10000039  -0.174719        0.174719        16
10000040  -1.151           0.18348         18
10000041  -2.28545         0.245379        21
10000042  0.345443         0.0837397       15
10000043  -2.34774         0.110756        21
10000044  -0.575748        0.0262341       17
10000045  -1.68442         0.0688569       20
10000046  -1.0683          0.0228728       18
10000047  2.99785          0.104281        10
10000048  -0.65336         0.178332        17
10000049  -1.66724         0.216727        19
10000050  2.37572          0.16065         11
========  ===============  ==============  ====

.. generated figures end
