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
after trim at worst. A later run on the repaired design (commit 9769486) gave a sigma of 1.89 mV before trim,
with the mean less and plus three sigma at -5.48 and 5.88 mV. The run recorded below is on the design with
the trim DAC's replica reference and the common-mode sense quad (commit d300a67, design files as
committed). It ran seven samples at once and took about 31 minutes of wall time. Every one of the 50
samples simulated and finished its search. The largest offset after trim is 0.256 mV, within row
offset_trimmed (at most 0.5 mV), with codes from 7 to 22. Before trim the sigma is 1.64 mV and the mean
less and plus three sigma reach -4.60 and 5.26 mV, still outside the 4 mV of the stretch row. With the
code found at 27 C the same dies held -0.27 to 0.34 mV at 0 C and -0.37 to 0.42 mV at 85 C, and one
period later the reading moved by at most 0.0064 mV (read from the run's logs; scripts/collect.tcl does
not tabulate these).

.. generated figures begin

The figures below are from one run of ``make mismatch`` on 2026-12-25, at commit d300a67. scripts/collect.tcl writes them into this document from the run's logs, and the next run replaces them.

=========================================  ===========  =======================================================
Figure                                     Value        Row
=========================================  ===========  =======================================================
Samples (seed 1000)                        50
Offset before trim, mean less three sigma  -4.5951 mV   **missed** offset_untrimmed (at least -4, at most 4 mV)
Offset before trim, mean plus three sigma  5.2564 mV    **missed** offset_untrimmed (at least -4, at most 4 mV)
Offset before trim, sigma                  1.64 mV
Offset after trim, largest                 0.256116 mV  met offset_trimmed (at most 0.5 mV)
=========================================  ===========  =======================================================

========  ===============  ==============  ====
Sample    Before trim, mV  After trim, mV  Code
========  ===============  ==============  ====
10000001  1.70794          0.053596        13
10000002  1.02032          0.0286156       14
10000003  -1.11655         0.00201729      18
10000004  -1.36428         0.256116        19
10000005  4.29163          0.0817204       7
10000006  0.850465         0.125984        14
10000007  0.451285         0.0077325       15
10000008  2.52003          0.0489701       11
10000009  3.0489           0.0349262       10
10000010  -2.85368         0.021763        22
10000011  -1.99976         0.022868        20
10000012  0.715189         0.203027        14
10000013  0.821641         0.152077        14
10000014  0.998827         0.0188045       14
10000015  -0.457081        0.0802457       17
10000016  -0.75875         0.216118        17
10000017  -1.24078         0.00383532      19
10000018  0.615305         0.07434         15
10000019  0.39475          0.0339497       15
10000020  0.228512         0.228512        16
10000021  0.0331916        0.0331916       16
10000022  -1.58125         0.192139        20
10000023  1.1304           0.148846        14
10000024  0.199184         0.199184        16
10000025  0.258285         0.19707         15
10000026  0.458424         0.0804417       15
10000027  -2.72085         0.210907        22
10000028  1.33641          0.107921        13
10000029  4.18249          0.00163259      8
10000030  3.68551          0.180591        9
10000031  0.930556         0.0810952       14
10000032  0.225998         0.225998        16
10000033  1.33468          0.0177556       13
10000034  2.14429          0.218113        12
10000035  0.688683         0.212545        15
10000036  0.17752          0.17752         16
10000037  1.26827          0.0979834       13
10000038  -2.32995         0.125163        21
10000039  -1.58868         0.189928        19
10000040  1.31546          0.19065         14
10000041  -1.57568         0.213924        20
10000042  -1.92422         0.137728        20
10000043  -1.02538         0.0718849       18
10000044  -0.919705        0.127578        18
10000045  1.21295          0.152407        14
10000046  2.10545          0.235566        11
10000047  0.0410299        0.0410299       16
10000048  0.143075         0.143075        16
10000049  0.297298         0.200066        15
10000050  -0.846211        0.0703356       18
========  ===============  ==============  ====

.. generated figures end
