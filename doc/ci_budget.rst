CI budget
=========

CI must end within 60 minutes on a machine with 2 cores. The table gives the wall time of each stage of ``.ci/run``, as its own stage lines printed them in a run on a clean clone with an empty HOME, held to two cores with ``taskset -c 0,1`` (run of 2026-12-22 on the commit that narrows M1 to 0.3 um).

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall time
   * - virtual environment and pip install
     - 7 s
   * - pytest (152 tests, ngspice and KLayout runs included)
     - 30 s
   * - netlist and layout
     - 3 s
   * - ``signoff run signoff/pixel_fe.toml``: DRC, LVS, extraction, the Cf check and nine benches
     - 93 s
   * - whole run
     - 133 s

Bench cost
----------

Each deck was rerun alone with one ngspice thread from its folder of a sign-off run of the same commit, on the extracted netlist. The benches with rows at both leakage ends run 15 times per sign-off, the others 5 times.

.. list-table::
   :header-rows: 1

   * - Bench
     - Work per corner
     - tt
     - ff_hot
     - Runs per sign-off
   * - quiescent
     - two operating points, one AC point, a DC sweep of OUTA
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
   * - spurious
     - two operating points
     - 0.6 s
     - 0.3 s
     - 15

One sign-off thus spends about 150 s of ngspice time, which the sign-off spreads over both cores. The 40-sample mismatch rows of the threshold bench will add about 40 × 5 × 4 s, some 13 minutes of ngspice time, when the batch runner comes.
