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
sample count below 2. One sample takes about 60 s of CPU time (doc/cpu_time.rst), so 50 samples at
four at once take about 13 minutes.

Every sample must simulate and finish its search. scripts/collect.tcl reads each sample's own output
and signoff's verdicts on the two rows. It writes build/mismatch/samples.csv, with the offset before and
after trim and the trim code of every sample, and the tables below. The target fails when a sample
printed no figures or fewer samples ran than were asked for. A missed row is marked **missed** and does
not fail the target. The three-sigma bounds and the sigma are signoff's own figures for
offset_untrimmed, and the script computes no statistic of its own.

The first run, on the first circuit (commit cb8135f), gave a sigma of 2.24 mV before trim and 0.245 mV
after trim at worst. The run recorded below is on the repaired design (commit 9769486, design files as
committed). It ran four samples at once beside the crossings sweep and took about 21 minutes of wall time.
Every one of the 50 samples simulated and finished its search. The largest offset after trim is 0.257 mV,
within row offset_trimmed (at most 0.5 mV), with codes from 4 to 27. Before trim the sigma is 1.89 mV
and the mean less and plus three sigma reach -5.48 and 5.88 mV, still outside the 4 mV of the stretch row,
though the wider followers chosen for noise brought them in from 6.9 mV.

.. generated figures begin

The figures below are from one run of ``make mismatch`` on 2026-12-25, at commit 9769486. scripts/collect.tcl writes them into this document from the run's logs, and the next run replaces them.

=========================================  ===========  =======================================================
Figure                                     Value        Row
=========================================  ===========  =======================================================
Samples (seed 1000)                        50
Offset before trim, mean less three sigma  -5.4826 mV   **missed** offset_untrimmed (at least -4, at most 4 mV)
Offset before trim, mean plus three sigma  5.8839 mV    **missed** offset_untrimmed (at least -4, at most 4 mV)
Offset before trim, sigma                  1.89 mV
Offset after trim, largest                 0.256541 mV  met offset_trimmed (at most 0.5 mV)
=========================================  ===========  =======================================================

========  ===============  ==============  ====
Sample    Before trim, mV  After trim, mV  Code
========  ===============  ==============  ====
10000001  1.48745          0.0994791       13
10000002  -1.28767         0.210741        18
10000003  0.833587         0.197426        14
10000004  -2.50101         0.126827        21
10000005  -0.791661        0.161694        18
10000006  1.16162          0.119431        14
10000007  0.415312         0.0286916       15
10000008  -3.41285         0.148178        23
10000009  0.532401         0.00896192      15
10000010  -1.1198          0.205167        18
10000011  -1.37909         0.223712        19
10000012  1.59922          0.192612        13
10000013  0.22357          0.22357         16
10000014  0.207719         0.207719        16
10000015  0.112934         0.112934        16
10000016  0.178917         0.178917        16
10000017  1.41699          0.0330283       13
10000018  3.72761          0.115006        9
10000019  1.41141          0.139456        13
10000020  3.29442          0.0317851       9
10000021  0.631407         0.125469        15
10000022  -1.31302         0.128608        19
10000023  1.04851          0.07659         14
10000024  -0.290032        0.202377        17
10000025  2.89198          0.256541        10
10000026  -1.09524         0.0109333       18
10000027  5.44992          0.160377        4
10000028  2.27783          0.0158055       11
10000029  0.760906         0.198095        15
10000030  -0.239609        0.228876        17
10000031  -0.675621        0.15828         17
10000032  1.72546          0.157335        13
10000033  0.0865409        0.0865409       16
10000034  -1.7979          0.154692        20
10000035  -0.11722         0.11722         16
10000036  -2.99934         0.200036        22
10000037  -5.47561         0.0315305       27
10000038  -1.83409         0.100878        20
10000039  0.362725         0.154656        15
10000040  0.860081         0.163979        14
10000041  -1.42058         0.131417        19
10000042  1.65071          0.184038        13
10000043  -1.48625         0.107192        19
10000044  1.261            0.216346        14
10000045  2.10364          0.0861395       12
10000046  0.356521         0.165367        15
10000047  -1.54814         0.0590733       19
10000048  2.02317          0.146418        12
10000049  0.0303111        0.0303111       16
10000050  0.693523         0.199607        15
========  ===============  ==============  ====

.. generated figures end
