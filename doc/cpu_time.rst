CPU time
========

Each bench was timed at the typical corner with ``signoff sim signoff/hamsa.toml BENCH --corner tt``
under ``/usr/bin/time``, one ngspice thread a run, on the 8-core development machine, on the design of
commit e19699a, with the OTA and the bias generator simulated from their extracted netlists. The user
time covers every ngspice run of the call. At tt, ``step`` runs four points and ``ota_ac`` three, because
the project's rows at 85 C and at the low supplies add theirs, and ``trim`` and ``cm_error`` were run
with two mismatch samples. The previous column gives the figures of commit 8f6e30a.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in the call
     - CPU time, s
     - Previous, s
     - Per run, s
   * - step
     - 4 (vddio 3.3 and 3.6 V, 85 C, and 85 C with the low supplies)
     - 417.8
     - 277.2
     - 104
   * - loop
     - 1
     - 10.6
     - 4.8
     - 10.6
   * - cm_loop
     - 1
     - 10.7
     - 4.8
     - 10.7
   * - cm1_loop
     - 1
     - 7.1
     - 4.2
     - 7.1
   * - ota_ac
     - 3 (27 C, 85 C, and 85 C at 1.08 V)
     - 6.1
     - 5.1
     - 2.0
   * - rejection
     - 1
     - 5.8
     - new
     - 5.8
   * - cm_error
     - 2 samples
     - 5.3
     - new
     - 2.6 a sample
   * - noise
     - 1 (at 85 C, with its Tcl post)
     - 8.1
     - 5.9
     - 8.1
   * - thd
     - 1
     - 402.6
     - 271.0
     - 403
   * - startup
     - 1 (two supply orders)
     - 638.2
     - 524.6
     - 638
   * - trim
     - 2 samples
     - 408.9
     - 189.8
     - 205 a sample
   * - model
     - 1 (loop, slewing, static and step decks, and two Icarus runs)
     - 266.1
     - 211
     - 266

``trim`` takes about twice as long a sample as before, because after the search it runs the found code
one period longer and then the same die at 0 C and at 85 C in two more ngspice sessions. The long
transient benches (step a point, thd, startup, model) take 13 to 49% longer than on commit 8f6e30a. That
was not split between the circuit's changes and the machine's load. ``model`` repeats the step bench's
run at the corner inside its own time.

The CI run named in the README (``env -i PATH=... HOME= CI=true bash .ci/run`` on a clean clone of commit
e88d742, signoff on all 8 cores) took 1828 s: 1580 s for the specification rows of signoff/hamsa.toml,
198 s for its three faults, about 15 s for signoff/ota.toml, and the rest for the package and venv
checks, netlisting, drawing and the unit tests. That is within the 40 minutes aimed at. The earlier
run of commit 0f5bc7d took 1777 s, 1508 s of it for the rows. No estimate was made here of the time on
a 2-core machine.
