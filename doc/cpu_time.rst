CPU time
========

Each bench was timed at the typical corner with ``signoff sim signoff/hamsa.toml BENCH --corner tt``
under ``/usr/bin/time``, one ngspice thread a run, on the 8-core development machine, on the design of
commit 9769486. The user time covers every ngspice run of the call. At tt, ``step`` runs three points
(vddio 3.3 V, vddio 3.6 V for the split-supply rows, and 85 C for the rows of design review D1),
``ota_ac`` two (27 C and 85 C), and ``trim`` was run with two mismatch samples.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in the call
     - CPU time, s
     - Per run, s
   * - step
     - 3
     - 92.4
     - 31
   * - loop
     - 1
     - 3.6
     - 3.6
   * - cm_loop
     - 1
     - 3.0
     - 3.0
   * - cm1_loop
     - 1
     - 4.3
     - 4.3
   * - ota_ac
     - 2
     - 1.7
     - 0.9
   * - noise
     - 1 (at 85 C, with its Tcl post)
     - 4.1
     - 4.1
   * - thd
     - 1
     - 170.9
     - 171
   * - startup
     - 1 (two supply orders)
     - 282.7
     - 283
   * - trim
     - 2 samples
     - 116.2
     - 58 a sample

A whole ``signoff run`` of signoff/hamsa.toml holds seven step runs (the four corners, ss_cold at vddio
3.6 V, tt at 85 C and ff at 85 C with the low supplies), four runs each of loop, cm_loop, cm1_loop,
noise, thd and startup, six of ota_ac, twenty trim samples and the two planted faults (one step run at
tt, four for settling). ``signoff run signoff/hamsa.toml -j 6`` on commit 8497631 (the design of 9769486) took 57.3 CPU minutes
and 13.0 minutes of wall time on this machine: 675 s for the specification rows and 102 s for the
faults. That is over the plan's budget of 50 CPU minutes, mostly for startup (19 minutes) and trim
(19 minutes), and about 29 minutes of wall time on a 2-core machine.

The CI run named in the README (``bash .ci/run`` on a clean clone of commit 7a41d0e with an empty
HOME, signoff on all 8 cores) took 534 s for ``make test``: 484 s for the specification rows and 45 s
for the faults, the rest for netlisting and the unit tests.
