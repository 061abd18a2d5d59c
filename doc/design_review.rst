Design review findings
======================

The design review of the architecture reported seventeen findings, and its review of the gain change four more. The first table records findings 1 to 17, the second findings 18 to 21 and the third the findings of the third review that the S-curve, the threshold search, the entry points, the threshold over the operating range and the optimiser answer, 22 to 33, each with how the front-end answers it and which test or sign-off item covers it. A goal named ``q_*`` or ``eq_*`` is a ``[[goal]]`` of ``signoff/pixel_fe.toml`` on a figure of the quiescent or equilibrium bench, judged at all five corners on the extracted netlist. A goal that is missed stands in ``signoff/pending`` with its figure.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - M1's drain at VDD lets its gate tunnel more than the leakage out of IN at ff_hot, and IN rails.
     - high
     - M1c cascodes the drain of M1, and VCASD is a replica of M1c above the input reference, so VDG of M1 stays within a few millivolts.
     - goal ``q_vdg_m1`` (at most 0.3 V); equilibrium goals at every corner
   * - 2
     - V(IN) with a diode-connected M3 spreads over 0.6 V between corners, and M0's tight corner is ff_hot.
     - high
     - M3's gate is on VSHIFT from a replica of M1c, M1 and M3 whose follower gate is held at the input reference.
     - goals ``q_vin``, ``q_vds_m0``, ``q_vsd_m3`` and the other headroom goals
   * - 3
     - An nMOS discriminator input conducts far beyond the current budget at the OUTA baseline.
     - high
     - M11 is a pMOS from VDD and M10 an nMOS sink of IDB. VCASB lies a step of the bias generator below a diode-connected copy of M11 at IDB.
     - goals ``q_outa_base``, ``q_standby``; the current row at every corner
   * - 4
     - After 600 e- the loop overshoots and recovers only through the leakage.
     - high
     - Held. The recovery bench shows OUTA 41 to 345 mV from its baseline 50 us after 600 e-, and 200 e- fires after 100 us but not after 50 us. The loop bench shows at most 0.13 dB of peaking. The misses are pending. The hand model's undershoot lands within a factor 1.5 of the bench at tt.
     - goals ``rc_settle``, ``rc_fires_50`` and their leakage ends; ``lp_peaking`` and ``lp_peaking_ends``; ``test_undershoot_against_bench`` in ``tests/test_handmodel.py`` (ss_cold a listed miss)
   * - 5
     - The S-curve fitter accepts a step-like curve and reports a small ENC.
     - high
     - Fixed. ``cochargesizer.scurve`` refuses a curve with fewer than two points strictly between 0 % and 100 %, or without points on both sides of 50 %.
     - ``test_refused`` (the step-like curve and the one-interior-point curve among its cases), ``test_two_interior_points_are_enough_and_one_is_not`` and ``test_exactly_half_is_on_neither_side`` in ``tests/test_scurve.py``
   * - 6
     - A trnoise trial with a 1 ns step is too slow for CI.
     - high
     - Fixed. The scurve bench holds each noise sample for 10 ns and a trial lasts the hit window and 0.2 us before it. The short form costs 229 to 259 s of one core a corner on the extracted netlist (CI run of 4b7c53f on two cores), most of it in 96 decision trials and 13 charges of 16 trials, and the whole CI run took 1571 s.
     - the scurve row of the bench costs in "CI budget"
   * - 7
     - With an nMOS M11 the standby scales with the leakage.
     - medium
     - Resolved by the fix of finding 3. The standby is IDB through M10 and does not move with the leakage: 1.89 nA at tt with 0.05 and with 0.5 pA.
     - ``test_standby_does_not_follow_the_leakage`` and ``test_standby_against_bench`` in ``tests/test_handmodel.py`` (ff_hot a listed miss of the hand model, 2.48 nA against 1.79 nA); goal ``q_standby``
   * - 8
     - An optimiser constrained against the bare limits at tt picks points that fail at other corners.
     - medium
     - Left to the optimiser.
     - optimiser test on a fixed seed
   * - 9
     - An nMOS steering pair with a pMOS mirror into IN latched with IN at the supply.
     - high
     - The steering pair is pMOS and sources into IN directly.
     - equilibrium goals ``eq_crossings``, ``eq_falling``, ``eq_vin``, ``eq_top_sink`` at every corner, and ``eq_crossings_ends``, ``eq_top_sink_ends`` at 0.05 and 0.5 pA
   * - 10
     - ``.op`` of the picoampere loop lands in a latched state.
     - high
     - Every bench checks OUTA, V(IN) and OUTD after ``.op`` and ends with an error outside the windows. The testbench carries nodesets and gmin of 1e-15 S.
     - ``test_latched_operating_point_fails`` in ``tests/test_benches.py``
   * - 11
     - An nMOS at 10 pA carries nanoamperes of off current at ff_hot.
     - high
     - M5, M6, M7 and the IRESET copy in the bias stub are pMOS of W = 0.15 um and L = 14 um.
     - equilibrium goals and ``q_vsd_m6`` at ff_hot and fs_hot
   * - 12
     - M1 and M5 tunnel 0.75 pA into IN at ff_hot when V(IN) sits 0.4 V below VCASB.
     - high
     - M1c cascode and V(IN) from a ground-referred reference. The compensation device Mc sinks what M5's drain junction sources into IN at the hot corners (M12 did this until the compensation, see finding 25).
     - goals ``q_vdg_m1``, ``q_vgd_m5`` (at most 0.25 V, missed at ff_hot and pending), ``eq_top_sink``, ``sp_spurious``
   * - 13
     - The reset loop's shot noise below the loop corner is missed by short trials.
     - high
     - Fixed. What a trial cannot build enters each trial as an offset of the injected charge: the stationary white noise of ``.noise`` less the variance that the trials hold at the decision time, and the 1/f noise below 1/(5 us). The reset loop's part below its corner is printed apart (3.6 to 7.2 e- on the extracted netlist). The hand model carries the reset loop's term apart.
     - ``test_offset_from_the_leakage_against_a_hand_calculation`` and ``test_offset_is_the_white_noise_that_the_trials_miss`` in ``tests/test_noise.py``; ``test_reset_noise_barely_follows_the_leakage`` in ``tests/test_handmodel.py``; goal ``sc_enc_expected``
   * - 14
     - A plain ``reset`` draws the mismatch again.
     - high
     - The threshold deck changes the charge with ``alter`` and never calls ``reset``. ``cochargesizer.runner`` writes ``.option seed`` and the kit's mismatch section into every mismatch sample.
     - ``test_a_sample_repeats_and_two_samples_differ`` in ``tests/test_runner.py``
   * - 15
     - A 150 to 190 e- window at every corner is empty.
     - high
     - Left to the optimiser.
     - optimiser test on a fixed seed
   * - 16
     - The dispersion estimate left out M6.
     - medium
     - M6 is counted, with M10 and IRESET against their copies. The hand model gives 9.2 e- at tt against 9.0 e- of the 40 samples, and 9.4 against 12.6 e- at ff_hot ("Pixel front-end", section "Hand model"). M7 (0.6 um2) and M11 (0.9 um2) were made smaller than the old floors to keep OUTA light.
     - the ``dispersion`` row in the sign-off; ``test_dispersion_follows_the_mismatch_coefficients`` in ``tests/test_handmodel.py``
   * - 17
     - C_in of 3.2 fF needs a small M1, a narrow device at IN and a short IN wire.
     - medium
     - M1 is 0.3 um by 0.3 um, M5 is 0.15 um wide and the IN riser is short. Cf and Mc add to C_in, which is 3.50 to 3.52 fF on the extracted netlist (sign-off run of 2026-12-23 on ea9d904).
     - goal ``q_cin`` (at most 3.2 fF), missed and pending, left to the compact layout

Findings of the gain change
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 18
     - The trip sits at VDD − VSG11(IDB) whatever k is, and the first-cut M11 tripped inside the headroom of Mt and M4 at ff_hot.
     - high
     - M11 is 0.15 um by 6 um, VCASB a copy of it at 10 times IDB, and V(IN) comes from a ground-referred reference. The hand model gives the levels at ss_cold, tt and ff_hot. The trip headroom is 3 mV at ff_hot and 262 mV at ss_cold.
     - ``tests/test_handmodel.py`` (levels against the quiescent bench at three corners); goals ``q_trip_margin`` and ``q_trip_margin_ends``
   * - 19
     - ΔV_th spreads between 0.5 pA cold and 0.05 pA hot, which leaves a narrow window for Cf.
     - high
     - k = 10 and Cf = 0.11 fF, drawn, with the extracted value 3.0 % above. The thresholds lie in 113 to 231 e- at every corner and leakage end except ff_hot with 0.05 pA (265 e-, pending).
     - ``cochargesizer.coupling`` with goal ``cf_error``; goals ``nt_threshold``, ``nt_threshold_ends``, ``hw_fires_100``, ``hw_fires_250`` and their leakage ends
   * - 20
     - OUTD falls only through M10, so the discriminator's delay adds to the rise and near the trip the reset steals signal.
     - medium
     - 3 fF on OUTD in every transient deck and in the port table. One hit window of 5 us, set from the delay at the threshold plus 25 e- (at most 4.45 us, ff_hot). The reset term of the threshold belongs to the hand model's threshold with the batch runner.
     - goal ``hd_delay``; response bench (stretch row); the hand-model threshold test, with the batch runner
   * - 21
     - A per-trial offset that holds the whole ``.noise`` integral below 1/T_trial counts white noise twice.
     - medium
     - Fixed. The offset holds the stationary white noise less what the decision run shows the trials to hold, so nothing that a trial builds is counted again.
     - ``test_sigma_without_the_offset_is_what_the_trials_build`` in ``tests/test_noise.py``; goal ``sc_enc_expected`` at every corner

Findings of the third review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 22
     - The threshold fails inside the operating range: 262.9 e- at ff, 60 °C, 1.32 V and 0.05 pA on the extracted netlist, and the ends span 113.5 to 263 e-, a ratio of 2.32, from the steering pair's leakage term and the discriminator's overdrive.
     - high
     - Fixed by two of the plan's remedies together. A compensation device Mc sinks from IN a fixed fraction of the dump current through the slow node nf, so the pair no longer carries the leakage and the threshold at tt moves by 19 e- over the leakage range (177.3 against 158.6 e- in the sign-off run of 2026-12-23 on ea9d904) instead of about 60 e- a decade. VCASB is a step of the bias generator below a copy of M11 at IDB, so the distance from baseline to trip does not follow n·UT. The two candidates are compared in "Threshold candidates over the operating range" (study/threshold_range.rst). On the extracted netlist the threshold spans 136.9 to 224.8 e- over both ends of temperature and leakage at ss_cold and ff_hot, and 128.1 to 233.0 e- with Cf 10 % above and below its drawn value (sign-off run of 2026-12-23 on ea9d904). An earlier sign-off run with Mf 1.2 um wide (on 4a48b59) ran all 40 crossings and found the extremes at ss and ff.
     - goals ``nt_threshold_ends``, ``nt_threshold_range``, ``nt_threshold_cf`` and ``nt_threshold_csensor``; ``study/threshold_range.py``; ``test_threshold_follows_the_step`` and ``test_threshold_follows_the_feedback_spread`` in ``tests/test_benches.py``
   * - 23
     - The hit window sets the threshold, and a search that finds nothing prints its bound: at ff_hot with 0.5 pA and a 2.5 us window nothing fires below 620 e-, and the bisection printed 619.7 e-.
     - high
     - Fixed. The threshold search, now one file that the threshold, threshold_2w and hit_delay benches include, stops with an error when every transient fired or none did, and so does the hand model's search. The threshold_2w bench prints the threshold with twice the hit window at every corner and leakage end, but not on the mismatch samples, so the discriminator's overdrive is a figure. It is printed and not bounded.
     - ``test_threshold_search_at_either_bound_fails`` (a stand-in whose OUTD falls above a set charge, just inside and just past each bound) and ``test_twice_window_threshold_is_the_threshold_bench_at_twice_the_window`` in ``tests/test_benches.py``; ``test_threshold_search_at_a_bound_fails`` and ``test_seed_reads_a_search_at_its_bound_as_a_side_of_the_aim`` in ``tests/test_handmodel.py``; rows ``nt_threshold_2w`` and ``nt_threshold_2w_ends``
   * - 24
     - The ENC is under-powered and mis-referred: every corner replays one draw, 8 charges span ±1 σ, σ carries 16 to 20 % of error, and the offset is referred by the AC peak gain.
     - high
     - Fixed. Each corner takes a fixed seed of its own, and the offset is referred by the transient gain at the threshold (1.07 mV/e at ff_hot, where the AC peak gives 2.43). The charges span ±3 expected σ and are extended until both ends lie 2.5 fitted σ from µ. 13 charges of 16 trials leave 10.9 to 12.1 % of error on σ. ``make scurve TRIALS=200`` ran at tt and ff_hot ("Pixel front-end", section "Noise and S-curve").
     - ``test_each_corner_has_a_fixed_seed_of_its_own``, ``test_two_corners_draw_differently_and_one_repeats``, ``test_transient_gain_against_the_gain_bench_and_q_over_cf``, ``test_extension_adds_charges_on_the_short_side`` and ``test_span_is_the_nearer_end`` in ``tests/test_noise.py``; goals ``sc_enc_error`` (at most 15 %) and ``sc_span`` (at least 2.5)
   * - 25
     - The loop lives because M12's junction cancels M5's drain junction, so a junction a few times leakier latches the pixel.
     - medium
     - Fixed. M12 is removed, and Mc can sink from IN up to about beta times IRESET, so the loop holds DC current sourced into IN within that range. The equilibrium bench runs again with four more junctions of M5's width on IN (0.2 pA at ff_hot pre-layout, twice the 89 fA of M5's own drain on the extracted netlist of the earlier layout) and must cross once, falling, at every corner and leakage end. The 1 pA case that latched the old loop still latches at tt, because Mc sinks at most about 0.3 pA with Mf at 4.8 um; it is a listed miss.
     - goals ``eq_junction_crossings`` and ``eq_junction_falling``; ``test_junction_copies_add_four_junctions`` in ``tests/test_benches.py``, and ``test_loop_holds_a_picoampere_sourced_into_in`` as a listed miss
   * - 26
     - Cf is 0.11 fF of unshielded Metal2 coupling with no room for spread: ss_cold at 0.5 pA tolerates only −12 % of Cf.
     - medium
     - Answered for the spread. The testbench parameter ``cf_delta`` adds or removes 10 % of Cf's design value between OUTA and IN, and the threshold holds 100 to 250 e- with it at ss_cold and ff_hot, the corners of the least and greatest threshold, at both leakage ends (128.1 to 233.0 e- on the extracted netlist, sign-off run of 2026-12-23 on ea9d904). The shield is not drawn yet and stays pending.
     - goal ``nt_threshold_cf``; ``test_threshold_follows_the_feedback_spread``; pending row ``unbuilt:pixel_fe:shield``
   * - 27
     - ``make study`` exits 0 when ngspice is missing or a deck fails, and overwrites the committed table with "no value" in all 60 cells.
     - high
     - Fixed. The study stops before any run without ngspice, and a failed point is named on stderr and exits 1 with the table left as it was. The one refusal that is a finding, the loop bench's at miller_0f and tt, stands in the table in words. Every generated netlist, table and GDS is written under a temporary name and renamed when complete.
     - ``tests/test_study.py``; the output tests of ``tests/test_netlist.py`` and ``tests/test_layout.py``
   * - 28
     - ``PDK=nokit`` is ignored, a sizes file without a Cf layer writes new netlists and then stops the layout beside a stale GDS, and an empty ``PDK_ROOT`` ends in a KLayout AttributeError.
     - medium
     - Fixed. The Makefile and every module refuse a ``PDK`` other than ihp-sg13g2 by name in one line. The sizes file is checked whole before any output, with Cf's layer, width and drawn length (within 2 % of ``cf_ff`` by Magic's sidewall rule), and its errors name the file. The layout names the missing KLayout technology folder or PCell library.
     - ``tests/test_kit.py``; the sizes and kit-folder tests of ``tests/test_netlist.py`` and ``tests/test_layout.py``
   * - 29
     - IBIASN at one tenth of IBIAS cannot be set, because M0 is a diode and the branch current moves with M0's VDS.
     - high
     - Fixed. M0 is again the follower's sink on an IBIAS line, at the VDS of n1 (0.3 to 0.5 V), and a separate diode Md keeps n2 low-impedance. The stub mirrors IBIASN and the folding current from IBIAS. The quiescent bench prints M8's current over M0's from kit copies held at the pixel's node voltages, because the extracted netlist renumbers its devices: 0.1003 to 0.1015 at the five corners (sign-off run of 2026-12-23 on ea9d904).
     - goal ``q_ibiasn_ratio`` (0.095 to 0.105); ``test_ibiasn_ratio_copies_against_the_instances`` in ``tests/test_benches.py``; ``test_ibiasn_ratio_against_bench`` in ``tests/test_handmodel.py``
   * - 30
     - An offset that takes the amplifier's white noise below 1/T_trial counts it twice, because the trial builds it.
     - high
     - Fixed by splitting the offset by memory. The decision run samples OUTA at the decision time over 96 trials without a pulse, and the offset holds the stationary ``.noise`` variance of the same sources less what those trials hold, with the 1/f noise below 1/(5 us). The run found the trials short of the white noise above the loop's corner at every corner (49 % held at ff_hot, 62 % at fs_hot, 72 to 95 % at tt and the cold corners), so part of the amplifier's noise belongs in the offset, and it is measured rather than assumed.
     - ``test_offset_is_the_white_noise_that_the_trials_miss``, ``test_trials_that_build_more_than_stationary_leave_only_the_flicker`` and ``test_sigma_without_the_offset_is_what_the_trials_build`` in ``tests/test_noise.py``; goal ``sc_enc_expected`` at every corner
   * - 31
     - Pruned and failed trials teach Optuna's multi-objective samplers nothing, and a resumed fixed-seed study replays its first points and enqueues the seed again.
     - high
     - Fixed in ``cochargesizer size``. Every trial completes with both objectives and a graded value for each constraint at each point, set with Optuna's ``set_constraint``, so that the constrained TPE sampler ranks an infeasible trial by its summed violation. A violation is relative to its bound; a figure that could not be measured (a latched operating point, a run that does not converge) and a re-run point skipped after a miss at tt count as 10, and a bisection at its bound as the bound's figure. Only a fault of the tool fails a trial, with its reason. The seed is enqueued only into an empty study, and a resumed study's sampler takes a seed drawn from the study's seed and the count of finished trials. The sampler starts with a sixth of the budget in random trials, 4 to 20.
     - ``test_reruns_not_run_are_violated``, ``test_unmeasured_figure_completes_the_trial_as_a_violation``, ``test_fault_of_the_tool_fails_the_trial_with_its_reason_and_the_study_goes_on``, ``test_resumed_study_continues_its_count_without_repeating_its_first_points``, ``test_feasible_trial_ranks_ahead_of_a_better_infeasible_one`` and ``test_deck_that_fails_fails_the_trial`` in ``tests/test_optimise.py``; the studies of 60 trials in "Pixel front-end", section "Sizing study"
   * - 32
     - A Krummenacher filter on thin-oxide MOS capacitance leaks as much as it is charged with.
     - medium
     - Answered with thick oxide rather than MIM. Mf and Mc are kit thick-oxide nMOS, whose model carries no gate current and 60 fA at VGS = 0 for 0.3 by 2 um at ff and 60 °C, and nf has no capacitor beyond their gates. The quiescent bench bounds nf's junction and gate current from copies with their channels shorted: 0.019 of M7's current at ff_hot (sign-off run of 2026-12-23 on ea9d904). A MIM of the hundred femtofarads that the plan costed would take about 67 um² at 1.5 fF/um².
     - goals ``q_nf_leak`` (at most 0.1), ``fl_crossings`` and ``fl_falling`` at both leakage ends; ``test_filter_crossing_against_operating_point`` and ``test_filter_with_a_sink_on_nf_has_no_crossing``

   * - 33
     - The fixed-seed budget test fits neither CI nor two workers: 150 trials with re-runs cost 48 to 63 minutes of one core, and parallel trials make the outcome depend on finishing order.
     - medium
     - Answered for the optimiser: the sampler is sequential by default and a trial spends ``--workers`` cores on its own ngspice runs side by side, so a seeded study repeats exactly on any number of cores; ``--parallel-trials`` runs trials at once for speed only. The trial's cost is measured and entered in ``doc/ci_budget.rst``, section "Sizing study". The budget test of release 3 is not written yet (``unbuilt:sizer:optimiser_budget_test`` stays in ``signoff/pending``).
     - ``test_one_seed_gives_the_same_trials_on_one_and_two_cores`` and ``test_short_study_of_the_front_end_completes_its_trials`` in ``tests/test_optimise.py``, which CI runs

Change of structure
-------------------

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Change
     - Case that drove it
     - Covered by
   * - M0 diode-connected and mirrored by M2, IBIAS removed from the ports
     - The first cut had two integrating nodes, n2 and OUTA, and no defined gain. The study in "Pixel front-end history", section "Variants of the n2 stage", compared this with a Miller-compensated n2, which rings without its capacitor (28 dB of peaking at ss_cold).
     - goals ``lp_peaking`` and ``lp_midband``; ``study/n2_stage.py``
   * - Cf drawn as two Metal2 wires from ``sizes.toml``
     - The smallest kit MIM capacitor is about 2 fF, and the LVS schematic may hold no ideal element.
     - goal ``cf_error``; ``tests/test_coupling.py``
   * - M12 added at IN, later removed
     - At ff_hot with 0.05 pA the extracted front-end latched with OUTA at VSS, because the drain junction of M5 sourced about 0.1 pA into IN. The compensation took its place (finding 25).
     - goals ``eq_junction_crossings`` and ``eq_junction_falling``
   * - M0 back on an IBIAS line at n1, with the diode Md on n2
     - IBIASN could not be held at one tenth of the branch current while M0 was the diode (finding 29).
     - goal ``q_ibiasn_ratio``
   * - Mc and Mf, thick-oxide nMOS, compensate the steering pair through nf
     - The leakage term of the baseline put the threshold outside its row at ff_hot with 0.05 pA, and the loop could not sink (findings 22 and 25). Thin-oxide devices leak nanoamperes at ff_hot, so the pair of the compensation is thick oxide, the one departure from an all-thin-oxide cell.
     - goals ``q_nf_leak``, ``fl_crossings``, ``fl_falling``, ``nt_threshold_range``
   * - VCASB a step below a copy of M11 at IDB, instead of a copy at k·IDB
     - n·UT·ln k follows temperature, and with the pair near balance it would have had to supply the whole threshold voltage (k of several hundred).
     - goals ``nt_threshold_range`` and ``nt_threshold_tt``

Cases of the second review
--------------------------

The second review of the plan listed three cases. Each is entered here in brief.

.. list-table::
   :header-rows: 1
   :widths: 4 40 28 28

   * - No.
     - Case
     - Answer
     - Covered by
   * - 1
     - A hot pixel with 0.05 pA of leakage can latch, because spurious current into IN is limited only against the corner's own leakage.
     - Held on the extracted netlist: at ff_hot with 0.05 pA the uncompensated loop latched. M12 sank the junction current of M5's drain until the compensation device Mc took over (finding 25). The spurious current sourced into IN is still measured against 0.025 pA at every corner and leakage end, where the compensation now makes it a sink.
     - goals ``sp_spurious`` and ``sp_spurious_ends``; every ``*_ends`` goal; ``test_spurious_current_counts_a_known_source``
   * - 2
     - The reset loop cancels a DC offset applied before ``.op``, so the low-frequency noise term never reaches the S-curve.
     - Fixed. The offset is added to the charge of each trial's pulse, after ``.op``, so the loop cannot cancel it.
     - ``test_an_offset_is_the_same_as_more_charge`` in ``tests/test_noise.py``
   * - 3
     - OUTD has no defined load, so the delay and threshold do not hold for a real pixel.
     - OUTD drives at most 3 fF, in the port table of "Pixel front-end" and in every transient deck.
     - ``Cload`` in ``blocks/pixel_fe/benches/testbench.spice``; goal ``hd_delay``

Later cases
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 40 28 28

   * - No.
     - Case
     - Answer
     - Covered by
   * - 1
     - One ``sg13g2_inv_1`` and its wire on OUTD exceed 3 fF, and the threshold fails 250 e- at ff_hot, 0.05 pA.
     - The port table bounds OUTD's load at 3 fF and ties IBIASN and the folding current to M0.
     - ``Cload``
