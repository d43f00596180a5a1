CPU time
========

Each bench was timed at the typical corner with ``signoff sim signoff/hamsa.toml BENCH --corner tt``
under ``/usr/bin/time``, one ngspice thread a run, on the 8-core development machine. The user time
covers every ngspice run of the call; ``step`` runs twice there (vddio 3.3 V and, for the split-supply
rows, 3.6 V) and ``trim`` was run with two mismatch samples.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in the call
     - CPU time, s
     - Per run, s
   * - step
     - 2
     - 103.5
     - 52
   * - loop
     - 1
     - 3.4
     - 3.4
   * - cm_loop
     - 1
     - 2.7
     - 2.7
   * - ota_ac
     - 1
     - 1.4
     - 1.4
   * - noise
     - 1
     - 2.9
     - 2.9
   * - thd
     - 1
     - 163.7
     - 164
   * - startup
     - 1 (two supply orders)
     - 255.7
     - 256
   * - trim
     - 2 samples
     - 147.0
     - 73 a sample

A whole ``signoff run`` holds five step runs, four runs each of loop, cm_loop, ota_ac, noise, thd and
startup, twenty trim samples and the two planted faults (one step run at tt, four for settling). From the
figures above that is about 62 CPU minutes, over the plan's budget of 50 because of trim (24 minutes) and
startup (17 minutes). ``signoff run signoff/hamsa.toml -j 7`` took 735 s for the specification rows and
100 s for the faults on this machine.

The whole of ``bash .ci/run`` on a clean clone, with an empty HOME, took 786 s of wall time on the same
machine: 702 s for the specification rows and 80 s for the faults, the rest for netlisting and the unit
tests. A 2-core machine would need about 31 minutes for the same CPU time.
