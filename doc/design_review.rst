Design review
=============

The plan was reviewed twice before design work, by reading it against the requirements: nothing was simulated
in either review. The first review found F1 to F10. The second found four more cases (R1 to R4). Building the
first transistor cut turned up one more fault in the plan's DC levels (B1). Each row gives the failing case, its
severity, what was done, and the test or run that covers it. The failing cases of F1 to F10 and R1 to R4 are
the reviews' hand calculations. Figures in the fix column come from the schematic in the CI run of
``signoff run signoff/malor.toml`` unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Without a capacitor across Rf the high range has a closed-loop Q of 2.2 to 3 (45 to 55% overshoot).
     - Serious
     - A cap_mim_m3_1 Cf across each Rf, sized on the high range at ff_cold.
     - ``step`` at every corner, both ranges
   * - F2
     - An Rf sized at tt loses 2 dB of transimpedance when res_high_po is 20% low.
     - Serious
     - Rf and the low-range branch sized for the low-resistance corners.
     - ``ac`` at ff_hot and ff_cold
   * - F3
     - With the main follower on outp the transimpedance is negative, the offset loop has positive feedback and
       the eye code reads an inverted eye as open.
     - Serious
     - The main follower drives outn and the replica follower drives outp. The eye code reads an inverted eye as
       closed.
     - ``ac`` (row ``tz_polarity``), ``eye``, ``tests/test_eye.py``
   * - F4
     - An offset loop of the wrong sign has the right ``.ac`` magnitude and ``.op`` balance, and an undershoot
       measure reads 0% for an output that never returns.
     - Serious
     - ``dcstep`` prints 100% where the output has not returned within 15% five loop time constants after the
       step. A planted fault swaps the OTA inputs.
     - ``dcstep``, ``[[fault]]`` swap_ota_inputs, ``tests/test_dcstep.py``
   * - F5
     - Two ``.ac`` runs with every break driven at once give only the common-mode return ratio.
     - Serious
     - 32 sweeps per return network, one break and one injection at a time, 10 MHz to 40 GHz at 300 points a
       decade, in one ngspice session per corner.
     - ``loops``
   * - F6
     - The follower output spreads with threshold and leaves the current source in triode at ss_cold.
     - Serious
     - Followers in their own n-wells, 0.3 mA each, a common-mode servo. See B1 for the level shift that the kit
       needs as well.
     - ``op`` (``out_cm_v``, ``cs_margin_v``), ``eye`` at ss_cold
   * - F7
     - The kick windows opened after a 20 GHz finger mode had died, and a saturated oscillation read 1.0.
     - Serious
     - A small linear kick and windows that start after it. R3 replaced the odd-mode subtraction.
     - ``kick``, ``tests/test_kick.py``
   * - F8
     - A 5 uA standing sink cannot null a dark offset of either sign in the low range.
     - Minor
     - 20 uA standing sink in the low range, switched by rng; sink sized for 150 uA at ss_hot; dark cases printed.
     - ``offset`` (``offset_dark_hi_mv``, ``offset_dark_lo_mv``)
   * - F9
     - A range change leaves the integrator holding the old correction for microseconds.
     - Minor
     - ``dcstep`` toggles the range both ways and prints the recovery times.
     - ``dcstep``
   * - F10
     - A series resistor of wL/Q holds the return's Q at one frequency only.
     - Minor
     - A three-section R-L ladder fitted by ``python3 -m malor.return_fit`` holds Q between 29.7 and 30.6 from 1
       to 40 GHz; ``loops`` reads 30.1 to 30.6 at 1, 10 and 40 GHz at every corner.
     - ``loops`` (``return_q_*``)
   * - R1
     - A fixed 0.76 vdd servo target runs against the follower's natural level and starves the followers at
       ss_cold.
     - Serious
     - The servo sets the level-shift current of B1 and leaves each follower a fixed 0.27 to 0.34 mA. Its target
       weighs vdd and a PMOS diode, so it runs from 1.26 V at ss_hot to 1.41 V at ff_cold.
     - ``op`` (rows ``follower_current`` and ``source_headroom``), ``step`` at every corner
   * - R2
     - A mode shared by all fingers with a total gain above 8/7 gives a negative real T at every break, so
       ``finger_t`` reads 0.
     - Serious
     - ``loops`` also takes the series driving-point impedance at each break and prints 1 where its reactance
       rises through zero with negative resistance.
     - ``loops``, ``tests/test_loops.py``
   * - R3
     - A sustained oscillation reads about 0.13 in ``kick_decay`` because the early window holds the kick, and
       the odd-mode subtraction removes a shared mode.
     - Serious
     - The whole finger current less its final average, peak from 8 to 10 ns over peak from 0.1 to 1 ns,
       printed as 2 unless the ratio is below 0.5; each TIA is kicked in turn.
     - ``kick``, ``tests/test_kick.py``
   * - R4
     - No testbench shows the common-mode servo's stability, since the differential benches cancel its motion.
     - Serious
     - ``step`` also applies a common-mode disturbance and prints its overshoot as further ``overshoot_pct``
       values.
     - ``step``, ``tests/test_step.py``
   * - B1
     - On this kit M1 at its current density needs about 0.8 V of Vgs at tt and the follower about 0.75 V of Vsg
       (ngspice sweeps of single devices at tt and 27 C, and the first TIA cut),
       so om + Vsg does not fit under 1.71 V at ss_cold whatever the servo does to the follower current.
     - Serious
     - A level shift between each TIA output and its follower gate, set by the servo.
     - ``op`` at every corner
