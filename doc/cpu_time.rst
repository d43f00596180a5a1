CPU time
========

Each bench was timed at the typical corner with ``signoff sim signoff/hamsa.toml BENCH --corner tt``
under ``/usr/bin/time``, one ngspice thread a run, on the 8-core development machine, on the design of
commit 8f6e30a, with the OTA and the bias generator simulated from their extracted netlists. The user
time covers every ngspice run of the call. At tt, ``step`` runs three points (vddio 3.3 V, vddio 3.6 V
for the split-supply rows, and 85 C for the rows of design review D1), ``ota_ac`` two (27 C and 85 C),
and ``trim`` was run with two mismatch samples. The second column gives the figures of commit 9769486,
where every block was simulated from its schematic.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in the call
     - CPU time, s
     - Schematic, s
     - Per run, s
   * - step
     - 3
     - 277.2
     - 92.4
     - 92
   * - loop
     - 1
     - 4.8
     - 3.6
     - 4.8
   * - cm_loop
     - 1
     - 4.8
     - 3.0
     - 4.8
   * - cm1_loop
     - 1
     - 4.2
     - 4.3
     - 4.2
   * - ota_ac
     - 2
     - 5.1
     - 1.7
     - 2.6
   * - noise
     - 1 (at 85 C, with its Tcl post)
     - 5.9
     - 4.1
     - 5.9
   * - thd
     - 1
     - 271.0
     - 170.9
     - 271
   * - startup
     - 1 (two supply orders)
     - 524.6
     - 282.7
     - 525
   * - trim
     - 2 samples
     - 189.8
     - 116.2
     - 95 a sample
   * - model
     - 1 (loop, slewing, static and step decks, and two Icarus runs)
     - 211
     -
     - 211

The model bench was timed with ``signoff sim signoff/hamsa.toml model --corner tt`` (211 s of CPU time
on one thread) on the working tree just before commit adc84b4, whose later changes to the model's
testbenches take about a second of it. It has no schematic figure because it came after the OTA was drawn.
Its step deck is the step bench's own, so about 92 s of it repeat the step bench's run at the corner.

The extracted OTA adds about 400 wiring capacitors, and the long transient benches take 1.6 to 3 times
their schematic time. A whole ``signoff run`` of signoff/hamsa.toml holds seven step runs (the four
corners, ss_cold at vddio 3.6 V, tt at 85 C and ff at 85 C with the low supplies), four runs each of
loop, cm_loop, cm1_loop, noise, thd, startup and model, six of ota_ac, twenty trim samples and the three
planted faults (one step run at tt, eight for settling). From the typical times above that comes to
about 125 CPU minutes, an estimate that was not measured as a whole. It is over the plan's budget of 50
CPU minutes, mostly for startup (35 minutes), trim (32 minutes) and model (14 minutes).

The CI run named in the README (``bash .ci/run`` on a clean clone of commit 0f5bc7d with an empty HOME,
signoff on all 8 cores) took 1777 s: 1508 s for the specification rows of signoff/hamsa.toml, 217 s for
its faults, about 15 s for signoff/ota.toml, the rest for netlisting, drawing and the unit tests. The
run before the model bench (commit 8f6e30a) took 1006 s, 902 s of it for the rows. In that run signoff
started the four startup runs 720 to 800 s into the rows, after the trim samples and the four model runs
(about 250 s each) had held the cores. The startup runs take 650 to 710 s each and end the rows at
1506 s, so they set the run's length. By the same estimate, a 2-core machine would need about 65 minutes.
