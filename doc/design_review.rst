Design review
=============

The plan was reviewed twice before design work, by reading it against the requirements: nothing was simulated
in either review. The first review found F1 to F10. The second found four more cases (R1 to R4). Building the
first transistor cut turned up one more fault in the plan's DC levels (B1). Each row gives the failing case, its
severity, what was done, and the test or run that covers it. The failing cases of F1 to F10 and R1 to R4 are
the reviews' hand calculations. Figures in the fix column of this table come from the CI run of
``signoff run signoff/malor.toml`` on the first transistor cut's schematic unless the row says otherwise.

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
     - A three-section R-L ladder fitted by ``python3 -m malor.return_fit`` holds Q between 29.2 and 31.5 from 1
       to 100 GHz (refitted for V3); in the CI run on the drawn core ``loops`` reads 29.3 to 31.5 at 1, 10, 40 and 100 GHz
       at every corner.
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
     - First fixed by a series driving-point rule at each break. That rule never fired on the oscillating
       gate-feed variants of S1, so it was withdrawn and replaced by the modes and driving points of S1.
     - ``loops``, ``tests/test_loops.py``, ``tests/test_polefit.py``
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

Review of the first transistor cut
----------------------------------

The first cut was reviewed by reading its netlists, testbenches and measurement code and by running variants of
them on copies of the cells, mostly at tt. Figures in the fix column come from the CI run of ``make signoff`` on
the extracted core unless the row says otherwise. S1 and S2 changed what the stability analysis computes. The review
of the revised analysis (V1 to V3) was done by reading alone, before the analysis was built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A gate-feed inductance of 0.5 nH with 20 fF on each finger source oscillates near 30 GHz in a transient,
       while single breaks read ``finger_t`` of about 2e-3 and the series-impedance rule never fires. A mode
       shared by all fingers survives the opening of one finger.
     - Serious
     - ``loops`` adds double injection in the eight cosine patterns of each TIA and the parallel driving-point
       impedance at every source node and both inputs, swept to 100 GHz. A pole pair fitted near each
       resonance decides stability. The series-impedance rule is removed.
     - ``loops``, ``[[fault]]`` gate_feed_oscillates (``finger_loops`` and ``kick``), ``tests/test_polefit.py``
   * - S2
     - The 0.4 mA, 1 ps kick moved the finger current by less than the solver's tolerance, so ``kick_decay``
       read the print resolution.
     - Serious
     - The kick's deck sets reltol to 1e-7 for itself and keeps the 1 ps pulse small. It prints the kicked
       source's swing in its first 20 ps (2.6 to 3.7 mV on the drawn core) and the early finger peak over the
       solver's tolerance (120 to 930). Each finger current is written as its move from t = 0, so small moves
       keep their digits.
     - ``kick`` (rows ``kick_swing`` and ``kick_resolved``)
   * - S3
     - 0.5 nH of gate feed with 11.4 fF per source rings at 32 GHz with a Q of about 440 and decays, and passes
       both ``kick`` and ``finger_loops``.
     - Serious
     - ``loops`` prints ``node_q``, the Q of the least damped fitted pole pair, held by a project row at 5
       (1.06 to 1.60 on the drawn core). On the resized core the 11.4 fF variant oscillates in the high range,
       so the planted ringing case uses 9.5 fF per source (fitted Q 141 at tt, decaying in a transient).
     - row ``node_q``, ``[[fault]]`` gate_feed_rings
   * - S4
     - No loop's phase margin is measured in CI.
     - Moderate
     - The ``margins`` command testbench breaks the main and replica TIA loops at their finger gates, the offset
       loop at the sink gate and the servo at its sense gate, split out of the simulated netlist, and reads T by
       double injection in both ranges. On the extracted core the least margins are 55.8 degrees (replica, low
       range, ss_cold), 56.5 (main, low range, ss_cold), 83.5 (offset loop, ff_cold) and 64.1 (servo, ss_cold).
       ``doc/margins.md`` gives every corner.
     - ``margins`` at every corner (rows ``pm_main_hi`` to ``pm_servo_lo``, at least 45 degrees)
   * - S5
     - The servo's input device is in triode at ss_cold (Vds 0.185 V against Vdsat 0.206 V).
     - Moderate
     - The servo senses and compares divided levels (an added 82 kOhm from the sense node to vss and a
       smaller lower target resistor), so the pair's gates sit lower. The pair keeps 0.21 V above Vdsat at ss_cold
       (Vds about 0.4 V), and its capacitor grew from 6 to 10 pF to keep the common-mode step within 15%.
     - ``op`` (row ``servo_pair_margin``)
   * - S6
     - The level-shift MIM had its bottom plate, with about 170 fF to substrate, on the TIA output instead of the
       follower gate.
     - Minor
     - The plates are swapped, so the bottom plate and its substrate capacitance sit on the follower gate.
     - ``ac``, ``step`` and ``noise`` at every corner
   * - S7
     - ``loops`` and ``kick`` ran in the high range only.
     - Minor
     - Both run in both ranges.
     - ``loops``, ``kick``
   * - S8
     - The offset row judged only the high range at the mean photocurrent.
     - Minor
     - ``offset`` prints all four cases (both ranges, at the mean photocurrent and dark) under ``offset_mv``.
     - ``offset`` (30 samples at every corner)
   * - S9
     - ``startup`` fed the reference current from a source present from t = 0.
     - Minor
     - The reference current rises with the supply ramp.
     - ``startup``
   * - S10
     - The kit's MOS models have no gate resistance, which the finger analysis leaves out.
     - Minor
     - The design notes give a run at tt with the poly resistance of each finger added. Each drawn finger has
       its poly contacted at both ends.
     - ``doc/finger_loops.md``, ``layout/malor_tia_pair.tcl``
   * - V1
     - Re Z at a maximum of abs(Z) judges the residue and not the pole, so a stable doublet reads unstable and
       an unstable one passes.
     - Serious
     - The pole pair fitted near each resonance is judged by the sign of its real part.
     - ``tests/test_polefit.py`` (doublets with the zero on either side)
   * - V2
     - No kick is both linear and above a reltol of 1e-4.
     - Serious
     - As S2. At reltol 1e-7 the solver's floor is near 20 pA on a 192 uA finger, and the kick moves the
       source by a few mV.
     - ``kick``
   * - V3
     - Driving points swept to 40 GHz miss a 43 GHz resonance.
     - Serious
     - The current-injection sweeps run to 100 GHz, and the return ladder holds its Q from 1 to 100 GHz.
       The locked ``finger_t`` stays on 10 MHz to 40 GHz.
     - ``loops`` (``return_q`` at 100 GHz)

Review of the signed-off front end
----------------------------------

The signed-off front end was reviewed with simulations on a copy, a check of its figures by separate code on the
raw simulator output, and a clean-clone run of ``.ci/run``. The review of the revised plan that followed added A1.
The failing cases are the reviews' runs. Figures in the fix column come from ``signoff sim`` runs of the named
testbench on the drawn blocks at the five corners unless the row says otherwise, and the final figures are those
of the CI run in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The OTA's PMOS second stage and its Miller capacitor to the vdd-referenced first stage make ctl follow
       the supply, so the sink current moves with it: -4.4 dB from vdd to v(outp, outn) at 1 MHz at tt and a
       20 mV supply step moves the output by 10 to 14 mV.
     - Serious
     - The OTA is a folded two-stage Miller amplifier whose first-stage output, Miller capacitor and NMOS
       driver are referenced to vss, with the folding bias decoupled to vdd and vbo to vss inside the block.
       The low band reads -33.1 dB or less and the step 2.8 mV or less at every corner.
     - ``supply`` (rows ``supply_lf``, ``supply_step``), ``hp_hi``, ``hp_lo``, ``offset``, ``pm_offset_hi``,
       ``pm_offset_lo``
   * - L2
     - The replica's dummy returns to vss while the photodiode cathode sits on its bias, so supply ripple on the
       cathode reaches only the main input: +3.7 dB at 1 GHz at tt with the cathode on vdd.
     - Serious
     - The dummy returns to the new pin vpd, tied to the cathode's node, in the schematic and the drawn core.
       Every testbench puts the cathode and vpd on one source. The remaining floor is the dummy MIM's tolerance
       against the photodiode's fixed 150 fF, -11.4 to -12.6 dB at the capacitor corners
       (``doc/notes/supply-dummy-capacitor-floor.md``), and the high band reads -10.6 dB at ss_cold (-10.2 dB
       at the crossing of ss, -40 C and 1.89 V).
     - ``supply`` (row ``supply_hf``), LVS of ``malor_core``
   * - L3
     - The servo's tails ``xsta`` and ``xstb`` are in triode, 0.152 V of Vds against 0.208 V of Vdsat at
       ss_hot.
     - Minor
     - The tails are W = 16 um at a quarter of the vbs density from their own diode, and the degeneration is
       160 kOhm. They keep 0.14 V over Vdsat at ss_hot on the drawn buffer.
     - ``op`` (row ``servo_pair_margin`` now holds the tails too), ``margins`` (``pm_servo_hi``, ``pm_servo_lo``)
   * - L4
     - The level-shift sink keeps 0.028 V of Vds over Vdsat on a low-range one at ss_cold.
     - Minor
     - Sinks of W = 360 um and L = 3 um and followers of W = 300 um. The sink keeps 0.108 V over Vdsat on the
       one at ss_cold.
     - ``op`` (row ``sink_margin``, figure ``sink_margin_one_v``)
   * - A1
     - In the low range the sink's correction current, which nulls the raw main-to-replica mismatch, has a
       sigma of 6.0 uA, so a detector that reads the sink would see it as photocurrent.
     - Serious
     - ``offset`` prints the correction current of every sample in both ranges. Level-shift resistors of
       W = 5.73 um, larger sinks and current sources cut the buffer's raw offset from 5.3 to 1.7 mV sigma and
       the low range's correction sigma from 7.8 to 3.8 uA at tt. The rest comes from the TIA pair's own
       mismatch, so the third of the old spread that was aimed at was not reached
       (``doc/notes/buffer-raw-offset.md``). The detector subtracts a copy of the standing sink, and the
       thresholds are placed around each part's spread as the ``detect`` testbench reads it over 30 samples:
       I_up near 50 uA and I_down near 31 uA, a hysteresis of 16.6 to 19.6 uA at the five corners against the
       15 uA that ``correction_lo`` allows (``doc/notes/range-thresholds.md``, ``doc/notes/range-detector.md``).
     - ``offset`` (row ``correction_lo``), ``detect`` (rows ``detect_hysteresis``, ``detect_up_samples``,
       ``detect_down_samples``, ``detect_hysteresis_samples``), ``autorange_mismatch``
   * - A2
     - The thresholds rested on the model's sweep at tt and ss_cold only, at a mean of 100 uA, while the low
       range's sensitivity follows its input noise and is larger at ff_hot.
     - Moderate
     - ``make model-runs`` refits the model at each threshold's mean and at the far end of each threshold's
       spread, at all five corners, and sweeps the eye over the signals that a link can bring there (a 3 dB
       extinction ratio to a dark zero). The plan's 45 and 20 uA fail it: the low range would have to hold down
       to 3.7 uA, where the eye reads -52% at tt. The high range's span is widened to 65 uA, where ``hp_hi`` reads
       138 kHz at ff_cold, to take the up trip point's spread.
     - ``make model-runs`` (``doc/runs/model_runs.txt``), ``ac`` (``hp_hi`` at 65 uA), ``offset`` (lit case at
       65 uA)
   * - A3
     - After the ramps the range is high, so a plateau at I_down would pass whatever the logic did, and a
       plateau exactly at I_up fails a correct part whose threshold sits 1 uA low.
     - Moderate
     - Each ``autorange`` testbench first finds the part's trip points from a triangle of the mean photocurrent
       with the range held. The plateaus sit 2 uA on either side of them, each in the range where its flag acts
       and entered after the hold-off: the I_down plateaus start in the low range set by the pin, with the
       automatic mode entered while lit. Ramps with 15 uA of either sign drawn from or fed into the replica
       input show the thresholds where mismatch moves them. The PRBS runs only for 2.2 us on each plateau, and
       each testbench runs at a 10 ns step elsewhere.
     - ``autorange_ramps``, ``autorange_mismatch``, ``autorange_plateaus_up``, ``autorange_plateaus_down``
       (rows ``autorange_*``, ``plateau_*``) at every corner
   * - A4
     - A command testbench with ``no_corners`` still runs at every corner, so five flows would overlap.
     - Minor
     - Every row of ``logic`` and ``flow`` names ``corners = ["tt"]`` with a reason, and the flow works under
       ``$SIGNOFF_DIR``.
     - ``logic``, ``flow``
   * - M1
     - ``.ci/run`` installs no matplotlib, which the datasheet tests import, and pip fails on an externally
       managed system Python.
     - Minor
     - Every Python package is listed in ``requirements.txt`` and installed into ``build/venv``, made from the
       machine's python3, which the Makefile puts first on PATH. The README has a set-up section.
     - ``.ci/run`` on a clean clone with only the system's python3 on PATH and an empty HOME
   * - M2
     - The noise sweep ``dec 50 1meg 300meg`` ends at 288.4 MHz, so ``noise_hi_na`` and ``model_noise_hi`` read
       1.6 to 1.8% low.
     - Minor
     - A second sweep from the decade sweep's last point to 300 MHz is added in quadrature, in ``noise`` and in
       the ``model`` testbench's noise runs. At tt the figure moved from 71.4 to 72.7 nA on the same design.
     - ``noise``, ``model``
   * - M3
     - At ss_cold in the low range the transistors' eye has unequal levels and edges and the model's does not
       (99.3% against 97.2%).
     - Minor
     - The model's edges are skewed by the transistors' rise and fall ratio and it gains a low-frequency shelf,
       both fitted from the transistor runs at each corner. The ``model`` testbench runs one PRBS7 period of
       the eye testbench's stimulus on the transistors and on the model and prints the difference, within one
       point in both ranges at every corner (``doc/notes/model-eye-edges-and-shelf.md``).
     - ``model`` (rows ``model_eye_hi``, ``model_eye_lo``)

Review of the drawn front end
-----------------------------

The front end with every block drawn was reviewed by running variants of its testbenches on a copy of the
extracted blocks: the mean photocurrent swept in ``ac`` at the five corners, ``op`` with mismatch at ss_cold, an
own ``.op`` deck of 32 mismatch draws at ss_hot, and power-up in the dark and in strong light at ss_hot. The failing
cases are those runs. Figures in the fix column come from ``signoff sim`` runs of the named testbench on the
drawn blocks at the five corners, recorded in the notes that each row names.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The high-pass corner follows the sink's gm, so it rises with the mean photocurrent: at ff_cold in the high
       range 147 kHz at the testbench's 10 uA and 290 kHz at 60 uA. ss_cold crosses 200 kHz near 25 uA. Every
       row took the mean at 10 uA, and no span of mean photocurrent was stated.
     - Serious
     - The spans are dark to 60 uA (high range) and 15 to 250 uA (low range). The sink is degenerated by
       3 kOhm in the high range and a switch on ``rng`` shorts the resistor in the low range, the sink is 5 um
       wide, and the low range's extra OTA tail is longer. The corner reads at most 136 kHz in the high range
       and 148 kHz in the low range over both spans at every corner, and a range change recovers within 7.3 us
       (``doc/notes/offset-corner-over-span.md``).
     - ``ac`` (rows ``hp_hi``, ``hp_lo`` at both ends of each span and at the testbench means), ``offset``
       (lit cases at the top of each span), ``dcstep``
   * - D2
     - The buffer's headroom and output common mode hold only without mismatch: ``sink_margin_one_v`` down to
       0.056 V and ``cs_margin_zero_v`` down to 0.033 V at ss_cold, and one of 32 draws at ss_hot puts the output
       common mode at 1.194 V. The servo's own offset (51 to 59 mV in the extreme draws) comes from its
       160 kOhm degeneration. A sample of ``op`` mixes four parts.
     - Serious
     - The servo pair runs in weak inversion on one tail with no degeneration, its gm into the 10 pF sets the
       crossover, and pair and loads are drawn ABBA. Its offset falls from 31 to 39 mV to 1.5 mV sigma
       (``doc/notes/buffer-servo-offset.md``). The followers run at 0.25 mA at ss_cold and the target is lifted
       by about 16 mV, so both margins hold over the samples (``doc/notes/buffer-margins-over-mismatch.md``). Half of
       the servo capacitor returns to vss to keep the start-up (``doc/notes/buffer-servo-startup.md``).
       ``offset`` runs every case on one instance and holds ctl and the servo output at the mean's values for
       the one and zero levels.
     - ``offset`` (rows ``out_cm_samples``, ``source_headroom_samples``, ``sink_margin_samples``,
       ``servo_pair_margin_samples`` over 30 samples at every corner), ``margins`` (``pm_servo_hi``,
       ``pm_servo_lo``), ``startup``
   * - D3
     - Only the input row of the core is in common centroid. The cascodes, loads, Rf, R2, Cf, C2 and the
       switches are mirror halves with the main TIA on the left.
     - Minor
     - Each is split in halves about the core's centre, main outside and replica inside (A B B A), with dummies
       at the row ends. The switches keep their isolated p-wells. The core grows from 5,901 to 7,045 um2
       (``doc/core_layout.md``, ``doc/notes/core-common-centroid.md``).
     - ``malor_core`` (DRC, LVS, ``tz_core_hi``), ``loops``, ``loops_lo``, ``kick`` and ``ac`` on the new
       extraction
   * - D4
     - At a 250 uA mean in the low range at ss_hot the sink rails (ctl at vdd) and the offset reads +9.6 mV.
     - Minor
     - The wider sink keeps ctl at 1.51 V there, and the low range's span ends at 250 uA, 0.1 V under the supply
       with margin (about 290 uA at ss_hot on the schematic).
     - ``offset`` (lit case at 250 uA in the low range), ``ac`` (``hp_lo`` at 250 uA)
   * - D5
     - ``startup`` holds vpd at its level from t = 0 while vdd ramps.
     - Minor
     - The cathode and vpd sit on the supply in ``startup``. The start-up times moved by less than 0.1 us at tt
       and ss_hot on the same design.
     - ``startup``
   * - D6
     - The eye is taken about its own centre and not about the limiter's fixed 0 V threshold.
     - Minor
     - ``eye`` also prints the opening about 0 V in both ranges (twice the smaller of the lowest one and minus
       the highest zero, over the settled swing), held at 60% or more at every corner. Baseline wander over
       long runs is carried by the model's PRBS15 eyes in ``make model-runs``.
     - ``eye`` (rows ``eye_hi_zero``, ``eye_lo_zero``), ``tests/test_eye.py``
