CI budget
=========

CI must end within 60 minutes on a machine with 2 cores. The table gives the wall time of each stage of ``.ci/run``, as its own stage lines printed them in a run on a clean clone with an empty HOME, held to two cores with ``taskset -c 2,3`` (CI run of 2026-12-23 on c98d9b9, which ended SIGNOFF OPEN with only the pending rows open).

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall time
   * - virtual environment and pip install
     - 16 s
   * - pytest over 2 workers with pytest-xdist (675 tests, 10 of them listed misses, ngspice and KLayout runs included)
     - 935 s
   * - netlist and layout
     - 2 s
   * - ``signoff run signoff/pixel_fe.toml``: DRC, LVS, extraction, the Cf check, 16 benches with the scurve bench, 200 mismatch samples of the threshold bench and the crossings of the operating range
     - 2046 s
   * - whole run
     - 2999 s

The plan allots 5 minutes to pytest and 35 to the sign-off, and both run over. The static noise test alone holds one worker for about 10 minutes with its one long noisy transient, and the scurve bench takes about 600 s of one core at each corner. The CI run of a6fa943 took 4333 s, over the hour, with the tests on one core (1102 s) and bisections of 5 ns steps, and its sign-off failed on the scurve bench. Bisection steps of at most 25 ns and the tests over both cores brought the run of 98439f5 to 3078 s and that of c98d9b9 to 2999 s.

Bench cost
----------

Each deck other than the scurve bench's was rerun alone with one ngspice thread from its folder of the sign-off run of 36e7fb8, on the extracted netlist; none of those decks has changed since, though the layout has. The benches with rows at both leakage ends run 15 times per sign-off, the others 5 times. The recovery bench was timed on the sign-off run of that commit's CI run.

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
     - the threshold bisection, one transient at the threshold for the gain, an operating point with ``.noise`` and an AC sweep, 96 decision trials of 5.2 us, and 13 charges of 16 trials of 5.2 us (15 charges where the extension adds two)
     - 240 s
     - 231 s
     - 5

The scurve bench was not rerun alone. Its times are the spans from its first deck to its last log in each corner's folder of the sign-off run of the CI run above, where it ran one ngspice process at a time (``--workers`` 1) and the sign-off ran two corners at once. The five corners took 229 to 259 s each, sf_cold the longest with its 15 charges.

The threshold bench also runs 40 mismatch samples at each of the five corners, 200 runs of about 4 s (10 s on the compensated front-end with 5 ns steps, 4 s again with steps of at most 25 ns). One sign-off thus spends about 190 s of ngspice time on the nominal runs of the other benches, about 1210 s on the scurve bench and about 830 s on the samples, which the sign-off spreads over both cores.

The compensated front-end added runs that the table above does not price: equilibrium_junction and filter (one DC sweep each, at both leakage ends of every corner, 20 runs), 16 more equilibrium sweeps at the crossings of ss_cold and ff_hot, and 16 more threshold bisections (temperature and leakage ends, Cf 10 % above and below, and 1.5 and 3 fF of sensor capacitance, each at ss_cold and ff_hot). A threshold bisection at one point took 12 s of one core pre-layout in the runs of 2026-12-23. The 40 crossings of every process corner ran once, in the sign-off run of 2026-12-23 on 4a48b59, and are not part of the CI.

Sizing study
------------

A trial of ``cochargesizer size pixel_fe`` runs at tt the quiescent, equilibrium and gain benches, four threshold bisections (the threshold and its three slopes for the dispersion) and one ``.noise`` run, on the pre-layout netlist. A trial that meets every constraint at tt runs the quiescent, equilibrium, gain and threshold benches again at ss_cold and ff_hot with 0.05 and 0.5 pA, 16 runs. The figures are the seeded study of 150 trials in "Pixel front-end", section "Sizing study" (run of 2026-12-24 on 16cfadf, 3 workers, side by side with the unseeded study on 6 cores).

.. list-table::
   :header-rows: 1

   * - Part of a trial
     - ngspice CPU time
     - Wall time on 3 workers
     - Trials
   * - at tt
     - 24 s
     - 10 s
     - every trial, 150
   * - the four re-run points
     - 44 s
     - 16 s
     - 74 of 150

The study of 150 trials took 7040 s of ngspice CPU and 45 minutes of trial wall time on 3 workers. ``make mc`` takes about 4 s of ngspice CPU a sample at tt on the extracted netlist (1592 s for 400 samples, run of 2026-12-24 on 52b78b1). CI's tests run a study of three trials on two workers and the first two of them again on one (``tests/test_optimise.py``): 39 s and 48 s of wall time, and 7 s for the trial whose deck fails, held to two cores with ``taskset -c 2,3`` on 2026-12-23.

``tests/test_mc.py`` runs four samples of the threshold bench at tt and three quiescent runs, about 20 s of wall time on one core, and ``tests/test_optimise_postgres.py`` starts a PostgreSQL server on loopback and runs two worker processes on the toy block, about 10 s (runs of 2026-12-24). The CI run of 2026-12-24 on a050535, with the other cores loaded by sign-off runs, took 1202 s for pytest on two cores.
