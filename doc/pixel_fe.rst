Pixel front-end
===============

The front-end is a charge amplifier with a drawn feedback capacitance. The sensor electrode IN drives the gate of the follower M1, whose drain is cascoded by M1c. The pMOS level shifter M3 feeds the diode-connected M0, and M2 mirrors M0 into the folded cascode (Mt, M4, M9, M8), so the only high-impedance node of the signal path is OUTA. Cf (0.11 fF) between OUTA and IN sets the gain to about q/Cf. The steering pair M5 and M7 splits the 10 pA of the tail M6 between IN and VSS, so the loop holds V(IN) at its reference and returns IN after a hit. M11 and M10 form the current discriminator, whose output OUTD falls when OUTA has risen by the threshold voltage. M12 compensates junction leakage at IN at the hot corners (see "Leakage at IN").

Every device is a kit ``sg13_lv_nmos`` or ``sg13_lv_pmos`` of one finger. ``design/pixel_fe/sizes.toml`` holds the sizes, the geometry of Cf and the wiring estimate of the pre-layout netlist, and both netlists and the layout are rendered from it.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W (um)
     - L (um)
     - Role
   * - M1
     - nMOS
     - 0.3
     - 0.3
     - input follower, small for C_in
   * - M1c
     - nMOS
     - 1.0
     - 0.3
     - drain cascode of M1, gate on VCASD
   * - M3
     - pMOS
     - 8.0
     - 0.3
     - level shifter in its own well, gate on VSHIFT
   * - M0
     - nMOS
     - 0.6
     - 4.0
     - diode load of the input branch
   * - M2
     - nMOS
     - 2.1
     - 4.0
     - common-source stage, 3.5 times M0
   * - Mt
     - pMOS
     - 0.5
     - 4.0
     - folding source, gate on IBIASP
   * - M4
     - pMOS
     - 0.5
     - 1.0
     - folded cascode, gate on VCASP
   * - M9, M8
     - nMOS
     - 0.3
     - 1.0, 8.0
     - cascoded sink of IBIASN into OUTA
   * - M6
     - pMOS
     - 0.15
     - 14.0
     - reset tail, 10 pA
   * - M5
     - pMOS
     - 0.15
     - 14.0
     - steering device into IN, gate on VCASB
   * - M7
     - pMOS
     - 0.15
     - 4.0
     - steering device to VSS, gate on OUTA
   * - M11
     - pMOS
     - 0.15
     - 6.0
     - discriminator input, gate on OUTA
   * - M10
     - nMOS
     - 0.3
     - 8.0
     - discriminator sink of IDB
   * - M12
     - nMOS
     - 0.3
     - 0.13
     - leakage compensation, drain on IN, gate on VSS, source open

Ports
-----

IBIAS of the first cut is gone, because M0 is now a diode. OUTD drives one minimum inverter and its wire, which every transient bench models as 3 fF.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - IN
     - inout
     - sensor electrode
   * - PULSE
     - input
     - test pulse line, crossing on Metal5
   * - OUTA
     - output
     - amplifier output, analog test point
   * - OUTD
     - output
     - hit, active low, at most 3 fF of load
   * - IBIASN, IDB
     - input
     - nMOS gate lines of IBIASN (1 nA) and IDB (1.4 nA)
   * - IBIASP, IRESET
     - input
     - pMOS gate lines of IBIASP (19 nA) and IRESET (10 pA)
   * - VSHIFT, VCASD, VCASP, VCASN, VCASB
     - input
     - replica levels of the periphery
   * - VDD, VSS
     - supply
     - 1.2 V nominal

Bias stub
---------

``benches/pixel_fe/bias_stub.spice`` stands in for the periphery. Ideal currents feed diode-connected copies of M8, M10, Mt and M6, whose gates are the current lines. VCASB is a diode-connected copy of M11 carrying k·IDB with k = 10. V(IN) is referred to an ideal 0.71 V reference to VSS. VCASD is a copy of M1c above that reference, and VSHIFT comes from copies of M1c, M1 and M3 whose follower gate is held at the reference. Because the input branch is a diode into a mirror, the branch current sits below the stub's replica current and V(IN) settles 45 to 65 mV below the reference. VCASP comes from a 0.15 um by 2 um diode at IBIASP, and VCASN from a 40 um long diode over an 8 um diode at IBIASN, long enough for M8 to keep 100 mV at ff_hot.

Feedback capacitance
--------------------

Cf is drawn as two parallel Metal2 wires, 0.2 um wide, 1.12 um long and 0.45 um apart. The IN wire hangs from the input riser and the OUTA wire drops from the OUTA line on Metal3. The LVS schematic holds no Cf. The pre-layout netlist ``build/netlist/pixel_fe_prelayout.spice`` adds Cf and the wiring estimate of ``sizes.toml`` (0.5 fF on IN, 4.5 fF on OUTA) for the project's own runs before extraction.

``cochargesizer.coupling`` sums the capacitors between IN and OUTA in the extracted netlist and compares them with ``sizes.toml`` and with a hand estimate from the wire geometry, C = L·40.98 aF/(s − 0.033 um), the sidewall coupling of Metal2 in the kit's Magic extraction rules. In the sign-off run of the CI on 2d6686c, before the series repeats the extracted Cf is 0.1133 fF, 3.0 % above the 0.110 fF of ``sizes.toml`` and 2.9 % above the hand estimate of 0.1101 fF. The rest of the difference is fringe coupling between the IN riser and the OUTA line. Magic extractions of 2 um wire pairs at four spacings, whose figures ``tests/test_coupling.py`` keeps, agree with the formula within 3 %.

One dominant pole
-----------------

The first cut had two integrating nodes, n2 and OUTA. Two ways of giving the amplifier one dominant pole were compared on the loop, response and threshold benches: n2 made low-impedance by a diode-connected M0 that M2 mirrors (diode), and the first cut's current-source M0 with a Miller capacitor Cc from OUTA to n2 of 0, 2 and 5 fF (miller). The diode variant also ran with the steering pair's well on n5. The figures below are pre-layout, with the committed sizes, and were written by ``make study`` (run of 2026-12-23 on the sizes of 0110c63). A point whose bench fails stops the study and leaves the table as it was, except the one listed refusal below, which the table shows in words. The band centre is where the response from PULSE to OUTA is real, and its ratio is taken to Cinj/Cf.

.. include:: ../study/n2_stage.rst

Without Cc the miller stage rings. At tt its response peaks at 67.6 times its input at 191 kHz, 31 times Cinj/Cf, and is nowhere real between 100 Hz and 10 MHz, so it has no band centre, and its threshold falls to 81 e-. With 2 fF it is 15 % faster than the diode, but it still peaks by 0.83 dB at ss_cold, it needs a drawn 2 fF capacitor on OUTA, 18 times Cf, and n2 is then set by the ratio of two current sources. With 5 fF it is slower than the diode and its ff_hot threshold reaches 222 e-. The diode was chosen. Its peaking stays at 0.05 dB or less at the three corners, it needs no drawn capacitor beyond Cf, and V(n2) is M2's VGS at the folded current, 46 mV at ff_hot and 215 mV at ss_cold. The steering pair's well stays at VDD. With the well on n5 (column diode_well_n5) the well loads n5 and the peaking rises to 0.43 dB at ss_cold and 0.45 dB at ff_hot.

Levels
------

M11 trips when its current equals IDB, so the trip sits at VDD − VSG11(IDB). VCASB is a copy of M11 at k·IDB and the OUTA baseline sits n·UT·ln((IRESET − ileak)/ileak) below VCASB. ``cochargesizer.handmodel`` computes these levels from weak-inversion fits of the kit's devices (``src/cochargesizer/data/weak_inversion.toml``, written by ``python3 -m cochargesizer.handmodel --characterise``), and ``tests/test_handmodel.py`` holds them against the quiescent bench at ss_cold, tt and ff_hot within 30 mV (20 mV for V(IN)). The table gives the hand model's figure beside the quiescent bench on the extracted netlist of the sign-off run of the CI on 2d6686c, before the series repeats, at each corner's own leakage.

.. list-table::
   :header-rows: 1

   * - Level
     - ss_cold, model
     - ss_cold, bench
     - tt, model
     - tt, bench
     - ff_hot, model
     - ff_hot, bench
   * - VCASB (V)
     - 0.572
     - 0.567
     - 0.778
     - 0.773
     - 0.996
     - 0.990
   * - OUTA baseline (V)
     - 0.471
     - 0.470
     - 0.696
     - 0.696
     - 0.936
     - 0.934
   * - V(IN) (V)
     - 0.666
     - 0.659
     - 0.671
     - 0.664
     - 0.662
     - 0.648
   * - VGD of M5 (V)
     - −0.094
     - −0.092
     - 0.108
     - 0.109
     - 0.334
     - 0.342
   * - VDD − V_trip (V)
     - 0.430
     - 0.428
     - 0.330
     - 0.328
     - 0.236
     - 0.233
   * - 8·UT, saturation of Mt and M4 (V)
     - 0.168
     - 0.168
     - 0.207
     - 0.207
     - 0.230
     - 0.230
   * - supply current (nA)
     - 23.2
     - 22.4
     - 23.9
     - 23.4
     - 24.5
     - 23.9

The bench finds V_trip by a DC sweep of OUTA with the loop opened, where OUTD crosses VDD/2. The trip headroom, VDD − V_trip less the 8·UT that Mt and M4 need in saturation, is 262 mV at ss_cold, 121 mV at tt and 3 mV at ff_hot. Three of the four conditions of the plan's "Levels" hold at every corner. The fourth, VGD of M5 at most 0.25 V, misses at ff_hot, where VCASB follows VDD to 0.99 V while the ground-referred reference holds V(IN) at 0.65 V. The input branch carries 2.4 to 3.1 nA, because M0 runs at a lower VDS than M2 and M2's drain dependence takes the rest of the mirror ratio.

Threshold and hit window
------------------------

A hit is OUTD below VDD/2 within the hit window after the injection. The window is 5 us, the most that the plan allows. The hit_delay bench finds the threshold within the window and then the delay for 25 e- more (the ENC budget). Its longest delay is 4454 ns at ff_hot in the sign-off run of the CI on 2d6686c, before the series repeats, 0.55 us inside the window. The threshold, hit window and response benches read the window from the one parameter ``hit_window`` of ``benches/pixel_fe/testbench.spice``.

The threshold bench bisects the injected charge between 20 and 620 e- in ten transients within one ngspice run, changing the pulse with ``alter``. The search is written once, in ``benches/pixel_fe/threshold_search.spice``, which the threshold, threshold_2w and hit_delay benches include. A search in which every transient fired, or none did, has ended at a bound and found no threshold, so the run stops with an error and prints no figure. Its figures on the extracted netlist of the sign-off run of the CI on 2d6686c, before the series repeats:

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.05 pA
     - 0.2 pA
     - 0.5 pA
     - fires 100 e-
     - fires 250 e-
   * - tt
     - 200.8
     - 171.5
     - 149.2
     - no
     - yes
   * - ss_cold
     - 153.3
     -
     - 113.5
     - no
     - yes
   * - sf_cold
     - 163.3
     -
     - 119.3
     - no
     - yes
   * - ff_hot
     - 264.6
     -
     - 200.2
     - no
     - no at 0.05 pA
   * - fs_hot
     - 231.2
     -
     - 173.8
     - no
     - yes

The corners of the specification run tt at 0.2 pA, the cold corners at 0.05 pA and the hot corners at 0.5 pA, and each corner runs again at the other end of the range. Every threshold lies inside 100 to 250 e- except at ff_hot with 0.05 pA, where the gain for 200 e- has fallen to 1.08 mV/e against 1.37 at tt and the reset steals more of the signal during the slow rise. The gain bench gives 1.37 mV/e at tt, 1.46 at ss_cold, 1.42 at sf_cold, 1.08 at ff_hot and 1.27 at fs_hot, against q/Cf = 1.46 mV/e. The response to 600 e- takes 2.46 to 2.63 us to OUTD at VDD/2, against the 1 us stretch row.

Noise and S-curve
-----------------

The scurve bench measures the threshold and the ENC as the MOSS paper does: it injects fixed charges around the threshold, counts hits and fits 1/2·(1 + erf((x − µ)/(σ·√2))) to the counts by binomial maximum likelihood (``cochargesizer.scurve``). signoff runs it as a command at each corner, ``python3 -m cochargesizer.noise``, on the extracted netlist. One run holds these ngspice runs:

1. The threshold bench's bisection on the same netlist gives the noiseless threshold, on which the charges are centred.
2. A noiseless transient at that charge gives the transient gain, OUTA's rise over the injected charge, and the decision time, when OUTA peaks.
3. An operating point reads ``sid`` of every transistor, and ``.noise`` from PULSE to OUTA, 1 Hz to 1 GHz, gives the noise of each device and the transfer from PULSE.
4. The decision run: 96 noisy trials without a pulse, each sampling OUTA at the decision time.
5. 13 charges of 16 trials of 5.2 us each, one ngspice run a charge. Every trial starts from the operating point and injects at 0.2 us, and a hit is OUTD below VDD/2 before the end, so the window is the hit window of 5 us.

A white noise current is placed across drain and source of every transistor, with the density ``sid`` of its operating point, as a Gaussian sample held for 10 ns (``trrandom``). The leakage at IN carries its shot noise 2·q·ileak in the same form. ngspice's ``trnoise`` was not used, because it draws differently on every run whatever the seed, whereas ``trrandom`` repeats under the deck's ``.option seed``. A ``trrandom`` source keeps its last sample into the operating point of the next transient, and a sample of a few pA at IN is a current that the loop cannot return. Every source is therefore scaled by a node that is zero at the operating point and rises over the first 25 ns, ending between two samples. The samples were held for 5 ns before. At 10 ns a trial costs half as much, and the held sample's sinc² roll-off takes 3 % of the density at 10 MHz, where PULSE to OUTA has fallen below a hundredth of its peak.

Each corner takes a fixed seed of its own from its name (the CRC-32 of the name modulo 10⁶, plus 1; 99177 at tt and 654953 at ff_hot). The decision run takes that seed and charge k the seed plus 1 + k, so the hits do not depend on how many runs go at once. The offsets are drawn from one generator seeded with the corner's seed, in the order of the charges. In the first form of the bench every corner took signoff's ``.option seed=1``, so ff_hot and fs_hot gave the same hit counts (3, 5, 8, 7, 5, 10, 14, 15), and one unlucky draw set the ENC at all five corners. The bench refuses a header that loads the kit's mismatch models, because its own seeds would draw another pixel.

Slow offset
~~~~~~~~~~~

A trial starts from rest, so it builds only the part of each noise source that the pixel's memory lets it build before the decision. What it misses enters as an offset of the injected charge, drawn for each trial from the fixed seed. The split is made by memory and not by frequency. The decision run samples OUTA at the decision time over 96 trials without a pulse, which gives the variance that the trials hold there. ``.noise`` gives the stationary variance at OUTA of the same sources, the white part of every transistor of the front-end and the leakage's shot noise, from 1 Hz to 1 GHz. The offset's variance is the difference, plus the 1/f noise of every device below 1/(5 us), which the white sources of the trials do not carry. Both are referred to charge by the transient gain at the threshold of the same corner. The largest gain of the AC run from PULSE, which the first form of the bench used, is 2.43 mV/e at ff_hot against a rise of 1.07 mV/e, so it gave an offset less than half of the true one there.

The decision run decides the question that the plan left to a test, whether a trial builds the amplifier's white noise. It does not, in full. Against the ``.noise`` integral of the same sources above the loop's corner (the frequency below the peak of PULSE to OUTA where the response has fallen by 3 dB), the trials hold 72 to 95 % of the variance at tt and the cold corners, 62 % at fs_hot and 49 % at ff_hot (row "built of above the loop's corner" below). The loop's corner at 0.5 pA is 16.6 kHz, so the noise near the peak of the band has a memory of about 10 us, twice the trial. The part below the corner is mostly the reset loop's: the leakage's shot noise, M5, M6, M7, M12 and the gate currents at IN give 3.6 e- (ss_cold) to 7.2 e- (ff_hot) there. The offset carries both. The 1/f noise above 1/(5 us) is in neither the trials nor the offset. It is 0.24 to 0.26 e- at every corner, below the 1 e- at which it would need sources in the trials, and the bench fails when it exceeds 1 e-.

The charges are 13 steps of half the expected σ apart, which spans ±3 of them about the noiseless threshold. The expected σ is the trials' part and the offset in quadrature. After the fit, charges are added beyond either end in steps of half the fitted σ until both ends lie 2.5 fitted σ from µ, in at most two passes. The bench fails when the error of the fitted σ exceeds 30 %, and a goal holds it at 15 %. The goal ``sc_enc_expected`` holds the fitted σ within three of its errors of the expected one, so that the offset and the trials are checked against the S-curve at every corner.

The sizing of the sources is checked on the front-end at rest (``python3 -m cochargesizer.static_noise``, run by ``tests/test_static_noise.py``). A noisy transient at tt on the pre-layout netlist gives OUTA's rms noise from 10 kHz to 10 MHz by a Welch estimate over five half-overlapping Hann segments of 2^16 samples, and ``.noise`` gives the white part in the same band, the total less the 1/f part of every device. The two must agree within 20 %.

.. list-table::
   :header-rows: 1

   * - Figure, OUTA, 10 kHz to 10 MHz, tt
     - rms (mV)
   * - noisy transient, seeds 1 to 3
     - 13.43 to 14.08
   * - ``.noise``, white part
     - 14.91
   * - ``.noise``, white part of the front-end's own transistors
     - 13.35
   * - ``.noise``, 1/f part, not in the transient
     - 3.75
   * - ``.noise``, total
     - 15.38

The figures are those that ``python3 -m cochargesizer.static_noise --corner tt --seed N`` printed for seeds 1 to 3 with the 10 ns samples. The transient lands 5.6 % below the white part at seeds 1 and 3 and 9.9 % at seed 2. The gap is the bias stub, whose transistors add 6.6 mV of white noise in ``.noise`` and carry no sources in the transient, because the bias generator's lines are to be decoupled at the column. Against the front-end's own white part the transient is 0.6 to 5.4 % high. The kit's ``sid`` holds the gate-current noise ``igig`` besides the channel noise, so the gate noise of each device enters the transient between its drain and source.

Short form on the extracted netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below are those of the sign-off run of the CI run of 4b7c53f on two cores (2026-12-23, ``build/signoff/pixel_fe/spec/scurve/*/command.log``). A sign-off run of the working tree just before that commit printed the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - S-curve µ (e-)
     - 169.0
     - 151.9
     - 199.6
     - 161.8
     - 171.0
   * - noiseless threshold (e-)
     - 170.3
     - 151.5
     - 199.6
     - 162.7
     - 171.5
   * - ENC, fitted σ (e-)
     - 12.7
     - 10.8
     - 19.6
     - 12.5
     - 15.6
   * - error of σ (%)
     - 11.8
     - 11.6
     - 11.8
     - 10.9
     - 12.1
   * - expected σ, trials' part and offset (e-)
     - 11.8
     - 10.0
     - 18.6
     - 9.8
     - 15.5
   * - σ less expected, in errors of σ
     - +0.63
     - +0.62
     - +0.41
     - +1.96
     - +0.04
   * - nearer end of the charges from µ (fitted σ)
     - 2.68
     - 2.74
     - 2.85
     - 2.80
     - 2.96
   * - charges
     - 13
     - 13
     - 13
     - 15
     - 13
   * - trials' part, decision run (e-)
     - 9.1
     - 7.7
     - 11.5
     - 8.6
     - 10.9
   * - stationary white noise and shot noise, ``.noise`` (e-)
     - 11.6
     - 9.8
     - 18.3
     - 9.6
     - 15.2
   * - built of above the loop's corner (%)
     - 75
     - 72
     - 49
     - 95
     - 62
   * - offset (e-)
     - 7.5
     - 6.4
     - 14.6
     - 4.8
     - 11.1
   * - reset loop below its corner, part of the offset (e-)
     - 4.6
     - 3.6
     - 7.2
     - 3.8
     - 5.9
   * - loop's corner (kHz)
     - 9.5
     - 3.1
     - 16.6
     - 3.0
     - 16.5
   * - 1/f below 1/(5 us), part of the offset (e-)
     - 2.3
     - 2.1
     - 3.3
     - 2.1
     - 2.8
   * - 1/f above 1/(5 us), left out (e-)
     - 0.24
     - 0.26
     - 0.25
     - 0.24
     - 0.25
   * - transient gain at the threshold (mV/e)
     - 1.356
     - 1.439
     - 1.070
     - 1.404
     - 1.255
   * - decision time after the injection (us)
     - 4.87
     - 4.33
     - 5.00
     - 4.75
     - 5.00

Every ENC lies below the limit of 25 e-, and every threshold inside 100 to 250 e-. The error of σ is 10.9 to 12.1 %, inside the goal of 15 %, and each fitted σ lies within two of its errors of the expected one. sf_cold needed one extension, two charges above the first 13. The offset is 4.8 e- (sf_cold) to 14.6 e- (ff_hot), against 5.5 to 5.8 e- in the first form of the bench (CI run of 9663509), because it is now referred by the transient gain and holds the part of the amplifier's noise that the trials miss. Against the CI run of 9663509 the ENC at ff_hot rises from 17.9 to 19.6 e- and at tt falls from 17.2 to 12.7 e-, where the first form's single draw had put it high at every corner. The hand model's ENC with its slow terms is 13.9 e- at tt and 15.2 e- at ff_hot, 1.09 and 0.78 times the S-curve σ, inside the plan's factor 1.5. Its loop corner, 9.4 kHz at tt, and its reset term, 4.5 e-, agree with the bench's 9.5 kHz and 4.6 e- on the extracted netlist, and ``test_reset_loop_against_the_hand_model`` holds the two on the pre-layout netlist.

Long form
~~~~~~~~~

``make scurve TRIALS=200 CORNERS="tt ff_hot" WORKERS=8`` ran the long form, 200 trials a charge, at tt and ff_hot on the extracted netlist of that working-tree sign-off run (2026-12-23, ``runs/scurve``). Its seeds lie 1000 above the short form's, so the two share no draw.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, short form
     - tt, long form
     - ff_hot, short form
     - ff_hot, long form
   * - trials
     - 208
     - 2600
     - 208
     - 2600
   * - µ (e-)
     - 169.0 ± 1.6
     - 170.8 ± 0.5
     - 199.6 ± 2.5
     - 199.6 ± 0.7
   * - σ (e-)
     - 12.7 ± 1.5
     - 13.2 ± 0.4
     - 19.6 ± 2.3
     - 20.7 ± 0.7
   * - expected σ (e-)
     - 11.8
     - 11.8
     - 18.6
     - 18.6
   * - σ less expected, in errors of σ
     - +0.63
     - +3.25
     - +0.41
     - +3.08

The short and long forms agree within the short form's errors. The long form shows that the fitted σ lies 12 % (tt) and 11 % (ff_hot) above the expected σ, three errors of its own, which the short form cannot resolve. The short form leans the same way at every corner (+0.04 to +1.96 errors). The expected σ is the stationary ``.noise`` variance at OUTA of the trials' sources with the slow 1/f noise, so the trials hold about a quarter more variance in charge than OUTA sampled at one instant gives. Two causes are open and were not separated: OUTD falls once OUTA has stayed past the trip long enough, so the decision takes the noisy trajectory over the last microsecond and not its value at the peak, and the trials put each device's gate noise between drain and source, where ``.noise`` puts it at the gate. The first belongs to the pixel, the second to the bench.


Reset loop
----------

The loop bench drives PULSE with an AC source and reads OUTA with the loop closed. Its peaking above the band centre stays below 0.13 dB at every corner and leakage end. Its band centre over Cinj/Cf is 1.05 to 1.11 at 0.05 pA, 1.24 at tt with 0.2 pA and 1.57 to 1.64 at 0.5 pA. M5 carries the leakage, so the reset corner rises with it, to about 20 kHz at 0.5 pA, where it meets the amplifier's own band (2.5 to 2.6 us to OUTD for 600 e-). The node n5 has its pole below that corner, so the reset path lags there and cancels part of Cf, which raises the response at the band centre. The transient gain stays below q/Cf at every corner, because the reset already acts during the rise. The goal of 15 % is missed at 0.5 pA and stays pending. Meeting it needs an amplifier band well above 20 kHz.

Recovery after a hit
--------------------

The recovery bench injects 600 e-, then 200 e- after 50, 100 or 200 us, and prints OUTA's largest undershoot, its distance from the baseline 50 us after the first hit, and whether each second pulse fires. 600 e- clips OUTA near VDD, so the charge lands on C_in and the reset returns it at up to IRESET. In the one-pixel stub the IRESET line is held only by a diode at 10 pA, so whatever couples to it at the hit lifts it and cuts the reset current.

On the extracted netlist of the sign-off run of the CI on 2d6686c, before the series repeats, OUTA was still 41 mV (tt) to 345 mV (ss_cold) from its baseline after 50 us, and the second pulse fired at no corner after 50 us. The OUTA line then ran beside the IRESET line with 1.2 fF between them. With that coupling removed from the extracted netlist, or with 1 pF on the IRESET line, OUTA at ss_cold was back at its baseline about 20 us after the hit instead of about 60 us.

On the track grid (see "Layout") OUTA has two free tracks on each side and three bias lines between it and IRESET, and the coupling fell to 0.47 fF. In the sign-off run of the CI on b1d4e62 OUTA is 36 mV (tt), 16 mV (ss_cold), 57 mV (ff_hot), 21 mV (sf_cold) and 26 mV (fs_hot) from its baseline after 50 us, against 42, 348, 98, 223 and 81 mV on the series layout before it, and the second pulse fires after 50 us at every corner but ff_hot. The stretch row of 10 mV is still missed, and the pre-layout netlist misses it too at tt, ss_cold and sf_cold (17.7, 14.1 and 15.9 mV).

Of the 0.47 fF, 0.21 fF is between M6's poly and the metal of OUTA, mostly the OUTA line, which runs about 0.5 um to the side of the M6 strip for 12 um; 0.15 fF is between M6's poly and M7's, which lie side by side; and 0.11 fF is the IRESET riser crossing the OUTA line and M7. These parts come from two Magic extractions of copies of the layout, one with the IRESET riser cut and one with the M7 gate riser cut as well, so that the poly of each strip became a node of its own.

At ff_hot the hit holds OUTA near its ceiling for about 20 us, and the reset then undershoots by 109 mV, as it does pre-layout (108 mV). 50 us after the hit OUTA is climbing back through 60 mV below its baseline, so the figure samples the slope of that return, and small changes of the netlist move it by tens of millivolts. Reruns of the ff_hot deck of a sign-off run on this layout with parts of the extracted netlist removed gave 50 mV without the OUTA-to-IRESET coupling, 43 mV without the 8 aF between OUTD and n5, 0.02 mV without every coupling of OUTD and 0.7 mV without any wiring capacitance but Cf. The undershoot itself is the sizing's, from n5 lagging OUTA (see "Hand model"); the wiring moves only the time of its return. A real column also puts the IRESET line of every pixel and its decoupling on the stub, which the one-pixel bench leaves out.

Leakage at IN
-------------

The loop can only source current into IN, so any current that other devices source into IN must stay below the sensor's leakage. At ff_hot with 0.05 pA, the first layout of this change latched with OUTA at VSS and V(IN) at 0.81 V. With V(IN) forced to 0.70 V and OUTA at VSS, the pre-layout netlist sourced 102 fA into IN with M5 off, and the kit's model put 89 fA of it in the gate-edge junction current of M5's drain. That drain is a p+ diffusion in the VDD well, 0.62 V below the well and 0.29 V below M5's gate. In pre-layout runs, shortening M5 to 4 or 2 um left the latch, and moving M5's well to n5 removed it but left the threshold at 307 e- at ff_hot with 0.5 pA.

M12 sinks that current. It is an off nMOS with its drain on IN and its gate on VSS, so its own drain's gate-edge junction current flows out of IN and rises with temperature as M5's does. Its source is left open. With the source also on IN, Magic gave the source the area of IN's Metal1 (0.82 um2 against 0.10 um2 drawn), which put 1.3 fF more on C_in in the extracted netlist. The spurious bench holds IN at its operating point, pulls OUTA to VSS so that M7 takes the whole of IRESET, and prints the current that the front-end sources into IN, the sensor's leakage excluded. With M12 it is a net sink at every corner, from 3 fA at sf_cold and 5 fA at ss_cold to 25 fA at tt, 47 fA at fs_hot and 69 fA at ff_hot, against the budget of at most 0.025 pA sourced. The loop holds at every corner and leakage end, the equilibrium bench finds one crossing in every run, and the threshold at fs_hot with 0.05 pA is 231 e-, against 325 e- without M12 (with Cf at 0.12 fF and M1 0.6 um wide). M12 costs about 0.3 fF of C_in and 14 um2 of area. Its compensation rests on the kit's junction model at 60 °C and should be checked against measured leakage.

Hand model
----------

Beyond the levels, ``cochargesizer.handmodel`` computes C_in, C_OUTA and C_n5 from their parts, the noiseless threshold, its dispersion over mismatch, the ENC and the undershoot after a big hit. The threshold comes from a behavioural model of a hit, bisected over the charge as the threshold bench does. OUTA follows the charge left at IN with the amplifier's time constant C_OUTA·(C_in + Cf)/(Gm·Cf), where Gm is M3's transconductance through the follower and the mirror. The steering pair moves the tail current into IN only as fast as n5 follows OUTA, and OUTD falls once M11 carries less than M10. n5 carries the junctions of M5, M6 and M7 (0.41 fF) and M7's gate overlap to OUTA (0.066 fF, from the model card's overlap length and oxide), but none of their gate oxide, since both channels are off or in weak inversion. The dispersion is the sum in quadrature of the threshold's slopes to three errors: the trip's offset from the baseline (the steering pair, M11 against the VCASB copy), M10's current against the IDB copy, and IRESET against its copy, each from the kit's Pelgrom coefficients (2.2 mV·um for pMOS, 3.9 mV·um for nMOS) and its width error of 4 nm.

The ENC takes the shot noise of the input branch, the mirror and the folding source at the input, their 1/f noise, and the shot noise of the leakage, with CR-RC shaping at the amplifier's time constant. The 1/f noise of each device is its gate-referred density K/(W·L·f), with K = 2.0e-10 V²·um² for nMOS and 5.7e-10 V²·um² for pMOS, read from ``sfl``/gm² at the kit's operating point in weak inversion. K holds within 15 % from 0.3 um by 0.3 um to 2 um by 4 um and from 0.2 to 20 nA at ss, tt and ff, and ``tests/test_handmodel.py`` checks it against the kit at tt. Each gate's density is carried to IN by the ratio of its transconductance to the one that IN sees at the same node. With CR-RC shaping the 1/f part is ENC² = (e²/2)·C²·A_f/q² for S_v = A_f/f, whatever the peaking time. Two terms stand apart because a trial within the hit window does not build them: the reset loop's term below its corner, N·C_in·n·UT/(2·A·q) with N = 2 and A = (C_in + Cf)/Cf, and the 1/f noise between the loop's corner, ileak/(n·UT·2π·Cf), and 1/(5 us).

The undershoot comes from the same loop. OUTA follows the charge up to a ceiling 3 UT below VDD, where Mt and M4 leave saturation, and the steering pair sends IRESET into IN until OUTA is back. n5 lags OUTA on the way down, so M5 keeps removing charge after the baseline is reached.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - tt
     - ff_hot
   * - threshold, hand model (e-)
     - 176
     - 184
     - 172
   * - threshold, bench, pre-layout (e-)
     - 152
     - 169
     - 197
   * - threshold, bench, extracted (e-)
     - 153
     - 171
     - 200
   * - ΔV_th, trip less baseline, hand model (mV)
     - 179
     - 174
     - 148
   * - threshold times gain, benches, extracted (mV)
     - 224
     - 235
     - 216
   * - dispersion, hand model (e-)
     - 8.9
     - 9.2
     - 9.4
   * - dispersion, 40 samples, extracted (e-)
     - 7.9
     - 9.0
     - 12.6
   * - ENC, hand model (e-)
     - 11.7
     - 12.8
     - 14.2
   * - its 1/f part, hand model (e-)
     - 3.4
     - 3.2
     - 3.2
   * - reset loop's term below its corner, hand model (e-)
     - 4.0
     - 4.5
     - 4.8
   * - 1/f between the loop's corner and 1/(5 us), hand model (e-)
     - 3.7
     - 2.9
     - 2.5
   * - dispersion at the budget's 0.45 mV/e, hand model (e-)
     - 28.9
     - 29.6
     - 30.5
   * - undershoot after 600 e-, hand model (mV)
     - 35
     - 54
     - 82
   * - undershoot after 600 e-, bench, pre-layout (mV)
     - 22
     - 57
     - 106
   * - undershoot after 600 e-, bench, extracted (mV)
     - 59
     - 64
     - 109
   * - undershoot after 600 e-, bench, extracted, track grid (mV)
     - 17
     - 51
     - 109

The hand-model figures are those that ``python3 -m cochargesizer.handmodel`` prints for the committed sizes. The pre-layout bench figures are those of ``tests/test_handmodel.py``, and the extracted ones are from the sign-off run of the committed design on 2026-12-22, except the last row, which is from the sign-off run of the CI on b1d4e62 with the Metal3 track grid. The threshold lands within 9 % of the bench at tt and 13 % at ff_hot, inside the plan's 15 % at tt. At ss_cold it is 16 % high, a listed miss of the tests whose cause is not found. With a quarter of the M5 and M7 oxide on n5, as the model had before, it gave 173, 170 and 159 e-, nearer at tt and ss_cold but 19 % low at ff_hot. The product of threshold and gain exceeds ΔV_th by 45 to 68 mV, the overdrive that OUTD needs to fall within the window while the reset removes signal. The dispersion lands within 13 % of the 40 samples at tt and ss_cold, inside the plan's 25 %, and is 25 % low at ff_hot, where the trip lies only 3 mV below the point where Mt and M4 leave saturation. Its largest part at tt is M10 against its IDB copy (7.2 e-), ahead of the trip offset (4.6 e-) and IRESET (3.4 e-). The hand model's gain, q/Cf = 1.46 mV/e, is 1.06 times the gain bench at tt. The signal at IN is q/(C_in + Cf) = 41.5 uV per electron against the budget's 50 uV, and at the budget's gain floor the dispersion would be 29.6 e- against its 20 e-, both because C_in is over its budget.

The undershoot lands within the plan's factor 1.5 of the pre-layout bench at tt (0.96) and ff_hot (0.77). At ss_cold it is 1.58 times the pre-layout bench, a listed miss of the tests. On the extracted netlist of 2026-12-22 the undershoot at ss_cold was 2.7 times the pre-layout one, because the OUTA line lifted the IRESET line (see "Recovery after a hit"). On the track grid it is 17 mV, 0.77 times the pre-layout bench, and the model is 2.1 times that. Without M7's overlap on n5 the model gives 99 mV at tt.

``--seed-out`` writes seed sizes. Each part of the dispersion is held to the limit over √3 at the gain floor, and a device behind a larger part is lengthened, at the same W/L, to the next length that the fitted table holds. Cf is then chosen in its window for 170 e- at tt. With the committed sizes the seed doubles M10 to 0.6 um by 16 um, which brings the floor estimate from 29.6 to 22.1 e-, and keeps Cf at 0.11 fF, the low edge, because the model's threshold stays above 170 e- there.

The earlier area floors (2 um2 for M5, M6 and M7, 1 um2 for M11) came from a gain of 0.45 mV/e. At the new gain M7 (0.6 um2) and M11 (0.9 um2) were made smaller to keep OUTA light, and M11 takes its area in length so that its drain on OUTD stays small.

The threshold bench runs 40 mismatch samples at every corner in the sign-off. The sign-off run of the CI on 2d6686c, before the series repeats, measured:

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean threshold (e-)
     - Sigma (e-)
   * - tt
     - 171.0
     - 9.0
   * - ss_cold
     - 152.6
     - 7.9
   * - ff_hot
     - 200.0
     - 12.6
   * - sf_cold
     - 162.6
     - 8.2
   * - fs_hot
     - 173.6
     - 10.4

Both rows are met (100 to 250 e- for the mean, at most 30 e- for the sigma). ``cochargesizer.runner`` runs the same decks outside the sign-off, one folder and one ngspice thread a run, and a seed makes a run a mismatch sample of the kit's mismatch models. Given the extracted netlist of the CI run of 2026-12-22 at tt, it printed a gain of 1.368325 mV/e, a threshold of 171.4648 e- and a current of 23.40895 nA, the sign-off's figures to every printed digit.

Capacitance on OUTA
-------------------

On the series layout of 23e1092 OUTA carried 4.84 fF of extracted wiring, Cf included, mostly to VDD (1.66 fF), IRESET (1.14 fF) and VCASB (1.03 fF), the last two beside the OUTA line on Metal3 (Magic extraction of the layout at d7252a4, the same as at 23e1092, with the sign-off's own script). At rest M11 sits in its linear region with OUTD at VDD, and its gate takes 8.5 fF (the kit's operating-point ``cgg`` at tt, pre-layout). M7's gate adds 0.9 fF and Cf 0.11 fF. The hand model's sum is 15.2 fF. The quiescent bench reads the capacitance from OUTA's admittance at 1 MHz: 15.1 fF pre-layout at tt and 14.5 to 15.4 fF on the extracted netlist of the sign-off run of the CI on 2d6686c, before the series repeats, against the 10 fF budget.

On the track grid (sign-off run of the CI on b1d4e62) OUTA carries 4.28 fF of extracted wiring, Cf included, and the bench reads 14.1 to 15.0 fF. Its largest part, 1.66 fF, is to VDD, and most of that is not the line: in an extraction of a copy of the layout with every strap from OUTA's devices to the OUTA line cut, the poly of M11 gives 0.78 fF and the poly of M7 0.41 fF to VDD, through the gate poly that lies outside their channels over the VDD well, and OUTA's metal only 0.18 fF. Beyond that the line has 0.76 fF to VCASB, 0.47 fF to IRESET (see "Recovery after a hit") and 0.43 fF to VCASP. The 10 fF budget cannot be met by wiring alone while M11's gate takes 8.5 fF at rest.

Input capacitance
-----------------

The quiescent bench measures C_in at 1 MHz with the loop closed. On the extracted netlist of the sign-off run of the CI on 2d6686c, before the series repeats it is 3.61 to 3.63 fF against the 3.2 fF goal. The sensor and Cinj give 2.24 fF of it, the IN wiring 0.59 fF beside Cf (mostly to VSS and to n1), Cf 0.11 fF, and the rest comes from M1, M5's drain and M12. Pre-layout runs of the quiescent bench at tt put 0.43 fF on M1 at 0.3 um by 0.3 um and 0.28 fF on M12. The attempts so far:

.. list-table::
   :header-rows: 1

   * - Attempt
     - C_in (fF)
     - Outcome
   * - M1 0.6 um wide (earlier sign-off run of the defined-gain change)
     - 3.99, extracted
     - replaced
   * - M1 0.3 um wide, as the plan's budget assumed
     - 3.63, extracted
     - committed
   * - M1 0.15 um wide
     - 3.44, pre-layout at tt
     - not taken until the noise bench weighs M1's flicker noise
   * - M12 removed
     - 0.28 lower, pre-layout at tt
     - not taken, because the loop latches at ff_hot with 0.05 pA

Layout
------

The layout is 20.29 um by 11.90 um, 241.6 um2, and passes DRC, LVS and extraction in the sign-off run of the CI on b1d4e62, which puts the Metal3 lines on a track grid. The devices lie in four rows: the nMOS sinks with M10 at the bottom, the level shifter in its own well, the input row with M12, M1, M1c, M8 and M9, and the pMOS strips of M5, M7 and M6 with Mt, M4 and M11 above them in the VDD well. Bias lines and supplies run on Metal3 across the cell on a grid of 0.45 um (see "Metal3 track grid" below), and PULSE crosses on Metal5. Metal4 is not used, so it is free over IN and Cf for the shield. ``tests/test_layout.py`` checks on the drawn cell that Metal4 is empty, that Metal5 holds only the PULSE line and that every port of ``signoff/pixel_fe.toml`` has its label.

Mt and M8 are drawn as two series repeats of half their length (``repeats = 2`` in ``sizes.toml``). The template holds them as the instances Mt_1, Mt_2, M8_1 and M8_2, each ``{NAME.segment}`` long, so LVS compares like with like, and the bias stub's copies of Mt and M8 are series repeats too. Each repeat shares its inner diffusion with the next, and a poly bridge beyond the activ ties their gates to one contact. The repeats add 0.38 um of shared diffusion each and move the load row up by 0.19 um, so the cell grew from 237.7 to 241.6 um2.

The other long devices were tried as repeats and stay whole, because each of them moved a figure the wrong way. The trials below ran at tt unless named, the pre-layout ones with ``benches/pixel_fe`` on the rendered netlist and the extracted ones on a ``signoff run --only drc,lvs,pex`` of each variant (2026-12-23).

.. list-table::
   :header-rows: 1

   * - Repeated devices
     - What moved
     - Kept
   * - M0, M2, Mt, M8, M6, M5 and M10
     - pre-layout undershoot after 600 e- 134 mV against 57 mV, OUTA 124 mV from its baseline after 50 us against 18 mV. The node inside M5 carries the loop's picoamperes, so it adds a slow pole (about 30 us by C·n·UT/I of that node).
     - no
   * - all but M5
     - pre-layout recovery better than the whole devices (45 mV, 11 mV), but on the extracted netlist OUTA was 113 mV (tt) and 468 mV (ss_cold) from its baseline after 50 us, and the trip headroom at ff_hot fell to −2.9 mV, because M10's drain dependence in two 4 um halves lowered the standby from 1.79 to 1.58 nA
     - no
   * - M0, M2, Mt, M8 and M6
     - trip headroom back to 3.3 mV, but the supply current at ff_hot rose to 25.23 nA against the 25 nA budget, because the M0 to M2 ratio in 2 um halves is no longer that of the 4 um devices
     - no
   * - Mt, M8 and M6
     - current back to 23.49 nA, but OUTA 125 mV (tt) and 474 mV (ss_cold) from its baseline after 50 us on the extracted netlist
     - no
   * - Mt and M8
     - recovery, threshold and current within a few percent of the whole devices
     - yes

In the first series layout M10's drain sat at the left end of the row, and the OUTD strap from it to M11 ran past n5 with 0.11 fF. OUTD falling at a hit then pulled n5 below its rest, and M5 carried little more than the leakage for about 40 us after the hit. M10's drain is kept at the right end, as before. A trial with VSS lines on Metal3 on both sides of the OUTA line cut the OUTA-to-IRESET coupling from 1.24 to 0.48 fF and the OUTA-to-VCASB coupling from 1.02 to 0.29 fF, but added 4.6 fF from OUTA to VSS and raised the threshold by 16 to 32 e- at tt, ss_cold and ff_hot, so it was not kept.

The figures of the series layout stand beside those of the layout before it (CI run of 2d6686c) in the table below, from the ``values.csv`` of both sign-off runs (``study/figures``), written by ``python3 study/layout_figures.py study/figures/values_2d6686c.csv study/figures/values_series.csv --labels "previous layout" "series repeats"``. Every figure of the benches that signoff simulates moved by less than 5 %, except these:

* The S-curve ENC rose by 18 to 50 % at every corner (12.1 to 18.2 e- at tt). The five corners run with the same seed, so the noise samples of one run are shared by all of them, and a change of the netlist that adds sources draws another set. On the pre-layout netlist at tt, seeds 1 to 3 gave 12.8, 11.8 and 11.9 e- with the repeats against 10.2, 16.4 and 14.9 e- without them, and the ``.noise`` ENC is 10.94 against 10.98 e-. The rise is therefore taken as the draw, not the layout, and the error of σ (15 to 20 %) says as much.
* The error of σ moved with it, and the S-curve µ less the noiseless threshold went from +1.9 to −2.4 e- at tt, both within their rows.
* The loop's peaking rose from 0.002 to 0.0022 dB at ss_cold and by similar tiny amounts elsewhere.
* OUTA's distance from its baseline 50 us after 600 e- at ff_hot with 0.05 pA rose by 6 %, from 42 to 45 mV.

The static noise test on the pre-layout netlist with the repeats gives 14.05 mV against 14.91 mV from ``.noise`` (ratio 0.94, seed 1).

.. include:: ../study/layout_figures.rst

``cochargesizer.area`` estimates the cell from ``sizes.toml`` for the optimiser's area constraint. It adds up the rows that the generator draws: the longest of the sink row, the input row, the reset strips, the load row and the turned level shifter sets the width, and the widest device of each row sets its height. A repeat adds its shared diffusion to its row. Its two margins were taken from the drawn cell before the repeats. ``tests/test_area.py`` draws the cell at three size sets and holds the estimate within 15 %:

.. list-table::
   :header-rows: 1

   * - Size set
     - Drawn (um2)
     - Estimate (um2)
   * - committed
     - 241.6
     - 237.6
   * - every length doubled
     - 444.5
     - 435.8
   * - every width halved, not below 0.15 um
     - 217.5
     - 202.7

The estimate misses the halved set by 6.8 %, because rows of narrow devices keep the fixed gate-contact and tie spacing that the margin takes from the committed cell, and it leaves out the 0.19 um that the gate bridge of the repeats adds to the load row.

Metal3 track grid
-----------------

The Metal3 lines lie on tracks 0.45 um apart, counted from the centre of the VSS rail: 0.2 um of line and 0.25 um of space, the rule's minimum of 0.21 um with margin. The rails are 0.38 um wide, so the track next to each rail stays empty. The VDD rail takes the first track within reach of its tie's via stacks, and the generator raises the tie when no track is, so the grid sets the cell's height and did not change it here. ``assign_tracks`` in ``layout/pixel_fe.py`` then places the lines. OUTA takes the track nearest the middle of M7, the device it steers, and keeps two free tracks on each side. The other bias lines, lowest gate contact first, take the free track nearest their gate contact, and each gate reaches its track on one Metal2 riser. IRESET, the 10 pA line, goes last, to the nearest free track with another line between it and OUTA. In the committed cell the tracks are VSS 0, IDB 6, VSHIFT 8, VCASD 11, IRESET 12, IBIASN 13, VCASN 14, VCASB 15, OUTA 18, VCASP 22, IBIASP 23 and VDD 25, so three lines stand between IRESET and OUTA and tracks 16, 17 and 19 to 21 are empty. ``tests/test_layout.py`` holds the drawn cell to the grid, OUTA's free tracks and IRESET's screen, and the placement to the nearest track in both orders, and checks that the placement fails when no track is left or nothing can stand between IRESET and OUTA.

The IRESET riser first sat on M6's old gate contact, over the M8 source strap, and LVS found IRESET shorted to VSS; the contact was moved between the M8 source strap and the M5 and M7 gate risers. The grid cost no area: the cell is 241.6 um2 before and after. The couplings of OUTA fell from 1.14 to 0.47 fF to IRESET and from 1.03 to 0.76 fF to VCASB, and IRESET now has 3.7 fF each to IBIASN and VCASD beside it. The IN net's wire is 3.7 um long, inside the plan's budget of 5 um: the Metal1 riser from M1's gate to M5's drain (1.14 um), the bridge to M12's drain (0.93 and 0.5 um) and Cf's IN finger on Metal2 (1.12 um), read from a copy of the generator that prints these lengths; no test holds them. IN's wiring is unchanged at 0.59 fF besides Cf, and C_in stays at 3.61 to 3.64 fF, so the C_in goal of 3.2 fF stays pending (see "Input capacitance").

The figures of the track grid stand beside those of the series layout (``values_series.csv``, committed with 23e1092) in the table below, written by ``python3 study/layout_figures.py study/figures/values_series.csv study/figures/values_tracks.csv --labels "series repeats" "track grid" --out study/layout_tracks.rst`` from the ``values.csv`` of both sign-off runs; the new one is the sign-off run of the CI on b1d4e62. Every figure moved by less than 5 %, except these:

* OUTA's distance from its baseline 50 us after 600 e- fell at every corner, by 15 % at tt (42 to 36 mV) and by 91 to 95 % at ss_cold and sf_cold (348 to 16 mV and 223 to 21 mV), and the second pulse 50 us after the first now fires at every corner but ff_hot, because OUTA no longer runs beside IRESET (see "Recovery after a hit"). At the leakage ends the figure rose only at ff_hot with 0.05 pA, from 45 to 83 mV: there the hit holds OUTA near its ceiling until about 30 us, so the undershoot's deepest point (83 mV) falls at the 50 us sample.
* The loop's peaking moved by 6 to 74 %, but by no more than 0.008 dB, on figures of 0.0006 to 0.13 dB against the row's 1 dB. OUTA's capacitance, which sets the amplifier's pole, fell by about 0.45 fF, and OUTA's couplings changed; the cause was not split further.
* The S-curve ENC at tt fell by 5.4 % (18.2 to 17.2 e-), and the S-curve µ less the noiseless threshold at tt went from −2.4 to −2.8 e-. The five corners run with one seed, and the error of σ is 15 to 20 %, so this is the draw, as with the series repeats.

.. include:: ../study/layout_tracks.rst

The table leaves out the rows that the generator skips, which stand here: the area is 241.55 um2 in both runs; the Cf check is 3 % at every corner in both; the mean of the 40 mismatch samples of the threshold fell by 0.9 to 1.7 % (174.0 to 171.8 e- at tt, 205.7 to 202.2 e- at ff_hot), and their σ by 1.5 to 3.3 % (11.15 to 10.84 e- at tt, 14.59 to 14.16 e- at ff_hot).

Extracted figures
-----------------

The figures below are the quiescent bench's on the extracted netlist in the sign-off run of the CI on 2d6686c, before the series repeats, at each corner's own VDD and leakage.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - supply current (nA)
     - 23.41
     - 22.45
     - 23.86
     - 22.64
     - 23.80
   * - C_in at 1 MHz (fF)
     - 3.62
     - 3.63
     - 3.63
     - 3.61
     - 3.63
   * - V(IN) (V)
     - 0.664
     - 0.659
     - 0.648
     - 0.661
     - 0.660
   * - OUTA baseline (V)
     - 0.696
     - 0.470
     - 0.934
     - 0.698
     - 0.697
   * - discriminator standby (nA)
     - 1.89
     - 1.84
     - 1.79
     - 1.90
     - 1.80
   * - V(n2) (mV)
     - 119
     - 215
     - 46
     - 194
     - 66
   * - VSD of M3 (mV)
     - 324
     - 109
     - 481
     - 163
     - 438
   * - VSD of M6 (mV)
     - 302
     - 279
     - 306
     - 279
     - 308
   * - VDS of M8 (mV)
     - 153
     - 217
     - 103
     - 206
     - 114
   * - VSD of Mt (mV)
     - 146
     - 133
     - 130
     - 109
     - 164
   * - VSD of M4 (mV)
     - 358
     - 477
     - 256
     - 393
     - 339
   * - VSD of M5 (mV)
     - 235
     - 143
     - 367
     - 260
     - 232
   * - VDG of M1 (mV)
     - 77
     - 73
     - 109
     - 74
     - 86
   * - VGD of M5 (mV)
     - 109
     - −92
     - 342
     - 134
     - 92

Known weaknesses
----------------

C_in is 3.6 fF against the 3.2 fF goal, so ENC will be higher than the budget assumed. At ff_hot with 0.05 pA the threshold is 265 e- and 250 e- does not fire. The band-centre gain at 0.5 pA is 1.6 times Cinj/Cf. The trip headroom at ff_hot is 3 mV. OUTA carries about 15 fF. The response to 600 e- takes 2.5 to 2.6 us. The S-curve σ lies 11 to 12 % above the noise that the trials and the offset are expected to hold (long form at tt and ff_hot), for a cause not yet found. After 600 e- the pixel needs 50 to 100 us before it sees 200 e- again, longer at ff_hot. Every miss stands in ``signoff/pending`` with its figure.
