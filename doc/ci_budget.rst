CI budget
=========

CI must end within 60 minutes on a machine with 2 cores. The table gives the wall time of each stage of ``.ci/run``, as its own stage lines printed them in a run on a clean clone with an empty HOME, held to two cores with ``taskset -c 0,1`` (run of 2026-12-23 on 36e7fb8, the commit that adds the figures of the Metal3 track grid).

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall time
   * - virtual environment and pip install
     - 7 s
   * - pytest (374 tests, 3 of them listed misses, ngspice and KLayout runs included; the static noise test takes about 225 s of it, 223 s when run by itself on the same tree)
     - 317 s
   * - netlist and layout
     - 2 s
   * - ``signoff run signoff/pixel_fe.toml``: DRC, LVS, extraction, the Cf check, eleven benches with the scurve bench, and 200 mismatch samples of the threshold bench
     - 1083 s
   * - whole run
     - 1409 s

The plan allots 5 minutes to pytest, and the static noise test puts it 17 s over that. The whole run stays inside its 60 minutes.

Bench cost
----------

Each deck was rerun alone with one ngspice thread from its folder of a sign-off run of the same commit, on the extracted netlist. The benches with rows at both leakage ends run 15 times per sign-off, the others 5 times. The recovery bench was timed on the sign-off run of the CI run above.

.. list-table::
   :header-rows: 1

   * - Bench
     - Work per corner
     - tt
     - ff_hot
     - Runs per sign-off
   * - quiescent
     - two operating points, two AC points, a DC sweep of OUTA
     - 0.8 s
     - 0.6 s
     - 15
   * - equilibrium
     - one operating point, a DC sweep of 351 points
     - 0.7 s
     - 0.7 s
     - 15
   * - gain
     - one transient of 6 us
     - 1.3 s
     - 1.1 s
     - 5
   * - hit_window
     - two transients of 6 us
     - 1.2 s
     - 1.1 s
     - 15
   * - loop
     - one AC sweep, 100 Hz to 10 MHz
     - 0.3 s
     - 0.3 s
     - 15
   * - nominal_threshold
     - ten transients of 6 us
     - 4.2 s
     - 4.1 s
     - 15
   * - hit_delay
     - eleven transients of 6 us
     - 4.9 s
     - 4.4 s
     - 5
   * - response
     - one transient of 6 us
     - 1.2 s
     - 1.3 s
     - 5
   * - recovery
     - three transients of 56 to 206 us
     - 2.9 s
     - 2.4 s
     - 15
   * - spurious
     - two operating points
     - 0.6 s
     - 0.3 s
     - 15
   * - scurve
     - the threshold bisection, an operating point with ``.noise`` and an AC sweep, 128 noisy transients of 5.2 us
     - 191 s
     - 183 s
     - 5

The scurve bench was not rerun alone. Its times are the spans from its first deck to its last log in the folders of the sign-off run of 2026-12-23 that first ran it, on 8 cores with the other benches beside it.

The threshold bench also runs 40 mismatch samples at each of the five corners, 200 runs of about 4 s. One sign-off thus spends about 190 s of ngspice time on the nominal runs of the other benches, about 950 s on the scurve bench and about 830 s on the samples, which the sign-off spreads over both cores.
