CPU time
========

Each bench was timed at the typical corner with ``signoff sim signoff/hamsa.toml BENCH --corner tt``
under ``/usr/bin/time``, one ngspice thread a run, on the 8-core development machine, on the design of
commit 7c28f3f, with all six leaves simulated from their extracted netlists and the kit's phase buffers
from the kit's layout. The twelve calls ran at the same time, so each had a core of its own for most of
its run. The user time covers every ngspice run of the call. At tt, ``step`` runs four points and
``ota_ac`` three, because the project's rows at 85 C and at the low supplies add theirs, and ``trim`` and
``cm_error`` were run with two mismatch samples. The previous column gives the figures of commit e19699a,
with only the OTA and the bias generator drawn.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in the call
     - CPU time, s
     - Previous, s
     - Per run, s
   * - step
     - 4 (vddio 3.3 and 3.6 V, 85 C, and 85 C with the low supplies)
     - 419.3
     - 417.8
     - 105
   * - loop
     - 1
     - 11.7
     - 10.6
     - 11.7
   * - cm_loop
     - 1
     - 11.8
     - 10.7
     - 11.8
   * - cm1_loop
     - 1
     - 9.0
     - 7.1
     - 9.0
   * - ota_ac
     - 3 (27 C, 85 C, and 85 C at 1.08 V)
     - 5.6
     - 6.1
     - 1.9
   * - rejection
     - 1
     - 7.7
     - 5.8
     - 7.7
   * - cm_error
     - 2 samples
     - 6.6
     - 5.3
     - 3.3 a sample
   * - noise
     - 1 (at 85 C, with its Tcl post)
     - 9.3
     - 8.1
     - 9.3
   * - thd
     - 1
     - 386.8
     - 402.6
     - 387
   * - startup
     - 1 (two supply orders)
     - 642.1
     - 638.2
     - 642
   * - trim
     - 2 samples
     - 487.5
     - 408.9
     - 244 a sample
   * - model
     - 4 (both bias sources at 27 C and at 85 C), each with loop, slewing, static and step decks and two
       Icarus runs
     - 1069.9
     - 239.0 (1 run)
     - 267

``model`` was timed again on commit ad28bdb, alone on the machine, after the rows with the whole 10 uA
of ibias into the pin and at 85 C were added. Its previous figure is that of commit 7c28f3f, when it ran
one point at tt. The other figures are those of the timing of 7c28f3f. No circuit has changed since, and
the bench decks changed only in the element beside the ibias source, now a conductance of the same
1 uS, so they were not timed again.

``trim`` takes about 19% longer a sample than before. The extracted trim DAC and sampler add their
wiring capacitance to every one of its ngspice sessions, and that was not split further. The other
transient benches moved by less than 10% either way.

The leaves' own configurations run their block benches on the extracted cells in seconds. In the CI run
below, the specification check of signoff/sampler.toml took 2 s, cmfb.toml 22 s, trim_dac.toml 8 s with
its 20 mismatch samples, and level_shifter.toml 9 s, each with about 8 s of DRC, LVS and extraction
besides.

The CI run named in the README (``env -i PATH=... HOME= CI=true bash .ci/run`` on a clean clone of
commit 702a581, signoff on all 8 cores) took 2798 s: 2311 s for the specification rows of
signoff/hamsa.toml, 363 s for its three faults, and the rest for the five configurations of drawn cells,
the package and venv checks, netlisting, drawing and the unit tests. That is about 2 minutes over the 45
minutes aimed at. The model bench now runs at twelve points, the four corners with both bias sources and
tt and ff at 85 C with both, against four before, and those eight runs of about 270 s each account for
the rise from the 1969 s of commit 7c28f3f. A clean run of ad28bdb, before the rows at tt and 85 C were
added, took 2513 s. No estimate was made here of the time on a 2-core machine.
