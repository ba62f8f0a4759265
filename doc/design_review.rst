Design review
=============

The plan was reviewed before any circuit was drawn, by reading and arithmetic only. The table
keeps each finding that held, with its failing case, its severity, the fix taken into the plan
and what now covers it. A later review of the plan added rows S1 to S3. A second round, read from the first
circuit's waveforms (C1 to C7, measured) and worked from the revised plan (D1 to D5,
arithmetic), added twelve rows. A third round, measured on the drawn-unit circuit over the
whole range of the specification and under mismatch, added E1 to E6, and the review of the
plan that answers them added F1 to F6. A review of the waveforms and the documents added G1 to
G3. Rows marked *open* are not yet covered by a passing
run and stand in ``signoff/pending``. Block budgets are from ``make loop-budget`` on the
schematic cells; tuner and slave figures are from ``signoff run signoff/brotune.toml`` with the
extracted unit in master and slave.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A non-inverting unit with U4's B tied straight to its output puts both slave poles in
       the right half plane, and the AC magnitude looks the same for either sign.
     - High
     - Every crossing is drawn with explicit polarity (U3 A from -s2, U4 B from -s2). The
       measurement gives no cutoff unless the phase falls through -90 degrees.
     - ``tests/test_measure.py`` (unstable response refused); slave bench, phase at the
       cutoff; tuner bench, slave output offset.
   * - R2
     - With 12.8 us windows, a tuner that settles at 38 us raises ``lock`` at 66 us, after a
       60 us run.
     - High
     - One tuner bench of 85 us at 4.5, 5.0 and 5.5 MHz, printing ``lock_rise_us``.
     - Tuner bench, rows ``function_tt`` and ``function``.
   * - R3
     - A DC-coupled squarer turns 1 mV of common-mode difference between ``m1`` and the
       square into 4.5 % of amplitude.
     - High
     - Both detector inputs are AC-coupled onto one bias tap ``vtap``.
     - ``make det-cm`` (output change per mV of input common mode).
   * - R4
     - The master is tuned at full amplitude and the slave judged small-signal; gm and Q
       compression put the slave cutoff 1.6 to 2.1 % high.
     - Medium
     - Degenerated pairs in the unit; the slave bench takes the channel's small-signal cutoff
       at the master's locked controls.
     - Slave bench, row ``slave_fc``.
   * - R5
     - 20 fF on ``s1`` moves the cutoff by 1 %, and U4's B gates plus the output load on
       ``s2`` fail the Q row.
     - Medium
     - A full detector dummy on ``s1``; estimated loads for the phase detector and
       comparator gates on ``s1`` and for U4's B gates and the output load on ``m2``.
     - Slave bench (*open*: the matching waits for the extracted unit's load table).
   * - R6
     - A 1.4 nF loop filter cannot be preset from a 10 uA branch, so ``vc`` starts near 0
       and the oscillator does not start.
     - High
     - Phase detector gain near 4.3 uA/rad, about 65 pF of loop filter in all, and followers
       powered only in reset that drive ``vc``, the R-C1 node and the Q integrator.
     - Tuner bench, ``vc_preset_err_mv``; ``make clamp-preset``.
   * - R7
     - A 300 kHz, 45 degree loop needs 160 to 260 us to pull in over 1.9 MHz.
     - High
     - A wide gear for acquisition and a narrow gear after lock.
     - Tuner bench at 4.5 and 5.5 MHz, row ``lock_4m5_5m5`` (*open*).
   * - R8
     - A lower pair that switches on the 162 mV peaks makes the multiplier an XOR of two
       squares and holds a false lock at 7/5 of the reference.
     - High
     - The lower pair of ``tune_pd`` is degenerated and stays linear over the full swing.
     - ``make pd-harmonics`` (conversion at 1, 3, 5 and 7 times the reference).
   * - R9
     - A slow amplitude loop leaves the units clipped for 34 to 87 us after start-up.
     - High
     - The Q preset is a fixed fraction of the tuning current, and ``tune_qamp`` has a
       proportional path.
     - Tuner bench, ``amp_peak_mvpp`` (*open*: the start-up overshoot is still above 30 %).
   * - R10
     - A 45 degree phase margin at nominal is the peak of the curve; the corners give 36 to
       43.5 degrees.
     - Medium
     - The filter's zero and second pole are placed for margin at the extremes of the loop
       gain.
     - Model bench ``pll_pm_deg`` (*open*: the model is not built).
   * - R11
     - A 3 mVpp ripple target contradicts a 300 kHz crossover.
     - Low
     - The target is the 10 MHz sideband below -50 dBc, met in the narrow gear.
     - Model bench long record (*open*).
   * - R12
     - Detector mismatch of 0.67 mV at 25 um2 is 3 % of amplitude.
     - Medium
     - AC coupling removes the common-mode part; 10 um2 squarers; the random part is
       budgeted at 2 %.
     - Detector mismatch samples (*open*: 20 samples gave 5 % of the signal term between two
       detectors with the first detector sizing).
   * - R13
     - An 85 us transient of the whole circuit nears the 30 minute limit of one run.
     - Medium
     - ``minutes = 60`` on the tuner bench. The tuner stops 16 us after ``lock`` rises, the
       transients keep ngspice's default truncation tolerance beside the lock detector's code
       models, and the unit is simulated with each device's fingers folded into one.
     - README, CI wall time 1731 s on a clean clone of 53f43b9, tuner runs 6 to 7.5 minutes
       with eight sharing the cores; 1586 s on 445bb68, and 2976 s on c60963b, the same
       circuit, where slave sample 4 stalled in its held operating point for the bench's
       30 minutes.
   * - S1
     - A phase detector output offset of 0.3 uA, the size of 3 % mismatch in a 10 uA mirror,
       cancels the 1.3 uA pull-in current at a 1.9 MHz offset; no acquisition run includes
       mismatch.
     - High
     - ``tune_pd`` uses cascoded output mirrors; 20 mismatch samples at tt give 0.086 uA
       sigma in the wide gear and 0.031 uA in the narrow one (``make pd-offset-mc`` on
       ecaacea, with the outputs steered in 2.4 um fingers).
     - ``make pd-offset-mc`` on ecaacea: 0.069 uA sigma in the wide gear at ss and 100 C;
       its three sigma, 0.21 uA, stays below the beat note's pull-in current of about 0.3 uA there
       (phase-domain estimate from the loop budget of that corner). ``make mismatch-acquisition``: the three seeds at
       ff_cold with 4.5 MHz lock; at ss_hot with 5.5 MHz one of three locks and two stay 17 to
       21 % low (*open*, ``mismatch_acquisition``, failure note on mismatch acquisition).
   * - S2
     - A host reset held for 100 us lets the oscillator grow from the Q preset while the Q
       integrator is clamped, and releases it overdriven.
     - High
     - MOS switches (``tune_short``) short the differential outputs of U1 and U2 while
       ``rst_n`` is low; the phase detector's bias is off and the detectors sit at ``vtap``.
     - ``make long-reset`` (tt, 5 MHz, reset released at 100 us, schematic cells with the
       extracted unit): ``m1`` stays below 0.3 mVpp in reset, the frequency settles 7.8 us
       after release, ``lock`` rises 27.5 us after it, peak 564 mVpp, 333 mVpp locked.
   * - S3
     - At 4.5 MHz a run of 85 us can end before ``lock`` rises, so a settle figure would pass
       with the narrow gear never used.
     - Medium
     - ``settle_us`` is printed only when ``lock`` is high at the end of the record.
     - ``tests/test_measure.py``; tuner bench at 4.5 and 5.5 MHz.
   * - C1
     - The wide gear limit-cycles: the 8-cycle frequency swings by about 3 % at about 1 MHz
       until ``lock`` rises.
     - High
     - Loop budgets from block benches at every corner (``make loop-budget``). They showed no
       margin at all (-84 to +25 degrees): a rail-gated filter resistor, a VCO gain twice the
       first circuit's and a slow PD mirror. The resistor now sits under C1 on ``vss``, the PD
       passes 0.4 of its line, the mirror units are 12/4
       (failure note "Frequency loop without margin: rail-gated filter resistor, slow PD mirror").
     - Wide gear 49 to 56 degrees, narrow 60 to 64 (budget); row ``freq_pp`` at every corner
       and reference (*open* where listed in ``signoff/pending``).
   * - C2
     - The slave's sigma measured the limit cycle, reading ``vtn`` at 18 to 20 us.
     - High
     - The slave bench runs from reset until ``lock`` has risen and averages the controls over
       five reference periods once three successive averages agree.
     - ``slave_fc_sigma`` (*open*).
   * - C3
     - The amplitude loop rings at ss_hot and winds up at ss_cold.
     - High
     - Detectors and ``tune_qamp`` held in reset, the Q integrator preset by an 80 uA
       follower, the integrator as pfets in accumulation over a resistor on ``vss``
       (failure note "Amplitude loop margin at ff and -20 C and at ss and -20 C"), and the fast path of D1.
     - Amplitude loop 49 to 61 degrees (budget); ``amplitude`` and ``function`` at every
       corner.
   * - C4
     - The V/I runs out of headroom at ss_hot.
     - High
     - V/I with a floor and a corner-tracking ceiling (failure note "V/I range, floor and ceiling"); the
       tuning-range bench (``make tuning-range``) prints the range and both false-lock margins.
     - ``function`` at ss_hot (met); the ``vc`` margin of 0.15 V is not held at ff_cold and
       tt (*open*, ``vc_margin``).
   * - C5
     - The slave's Q is 5.7 % low at the master's own controls.
     - High
     - The slave bench biases the channel from ``tune_bias`` as on chip. Isolating the
       comparator's or the phase detector's inputs from ``m1`` moves the locked ``vtn`` by
       0.2 mV and ``vqn`` by 0.3 mV (tuner at tt, schematic cells, extracted unit), so their
       kickback is not the cause. One unit at the locked controls has a transconductance 2.8 %
       higher at 325 mVpp than at small signal (describing-function bench, tt), which accounts
       for most of the slave's low f0; the low Q is not explained by the unit's linear
       admittances, which predict 0.72.
       The slave's Q pair is stronger at small signal than at the master's amplitude, which
       a linear Q element fixed but at the cost of the amplitude loop at ss
       (failure note "Linear Q element and the amplitude loop"); the B pair at 4/3 of A instead of 17/12 takes
       it up (failure note "Slave cutoff set by the B ratio").
     - ``slave_fc`` and ``slave_q`` (met at the four corners, slave bench, extracted unit);
       ``slave_fc_sigma`` (*open*).
   * - C6
     - The unit itself runs out of gm at ss_hot.
     - High
     - Pairs, tails and loads scaled by 1.3 (failure note "Unit out of gm at ss and 100 C").
     - Tuning-range bench at ss_hot; ``function`` at ss_hot.
   * - C7
     - The loops' MOS resistors are gated from the supply with their channels near mid-supply.
     - High
     - The loop filter's and the Q integrator's resistors sit under their capacitors with
       their sources on ``vss``, so their overdrive is the supply less a threshold. This is
       not the replica-held conductance of the plan: the filter resistor still spans 11 to
       30 kOhm over the corners, chosen to track the PD and VCO gains.
     - Loop budgets at every corner; the V/I's and the ripple filters' resistors are still
       rail-gated near mid-supply (*open*).
   * - D1
     - A linear PI cannot hold the start-up overshoot.
     - High
     - One-sided fast path in ``tune_qamp`` above 1.15 times the reference mean square.
     - ``amp_peak_mvpp`` 500 to 600 mVpp against the plan's 30 % (*open*,
       ``startup_overshoot``); ``m1`` does not clip at any corner that ran.
   * - D2
     - The capacitor rule bounded the wrong nodes.
     - Medium
     - Each slave node carries its master twin's loads: ``s1`` and ``m2`` a dummy detector
       and 50 fF of MIM for ``m1``'s detector, comparator and phase-detector gates, ``s2`` a
       dummy detector as ``m2`` does, and both slave nodes dummies of the reset switches. A
       MIM trim alone on ``m2`` left it 32 fF light at ff_cold and 28 fF heavy at ss, because
       the detector's gates move against the MIM over the corners
       (failure note "MIM trim on m2 against MOS loads on m1").
     - Rows ``load_m2_m1``, ``load_s1_m1`` and ``load_s2_m2`` from the ``loads`` bench
       (extracted unit) at tt, ss_cold, ss_hot and ff_cold; ``slave_fc``.
   * - D3
     - Run lengths ignored the lock windows.
     - Medium
     - The 4.5 MHz tuner runs last 100 us; the peak-to-peak span starts 5 us after ``lock``.
     - Tuner bench; README run time.
   * - D4
     - The slave's AC took the controls at one instant.
     - Medium
     - Controls averaged over five reference periods; ``vtn`` ripple printed.
     - Slave bench, ``vtn_ripple_mv``.
   * - D5
     - A current limit cannot bound the range to 3.0 to 7.5 MHz.
     - Medium
     - The V/I's floor and ceiling keep the master between the false-lock points; the
       tuning-range bench prints both margins.
     - ``make tuning-range``: both margins positive at tt; at ss_hot the floor is 0.08 MHz
       below the low false-lock point and at ff_cold the ceiling 0.8 MHz above the high one
       (*open*, ``false_lock_margin``).
   * - E1
     - At ss, 100 C and 1.98 V, inside the specification's range but outside the first four
       corners, the master leaves the preset 26 % below 5 MHz and 32 % below 5.5 MHz, beyond
       the beat note's pull-in, which is slow besides (about 0.3 % per us).
     - High
     - The corner ``ss_hot_hi`` joins the corners that every row is held at. Acquisition
       aided by steering from the lock detector's count, and the block that carries the
       preset's supply sensitivity found (*open*).
     - Tuner at ``ss_hot_hi``: 5 MHz settles at 56.4 us against 40 and ``lock`` rises at
       81.7 us, 5.5 MHz ends at 3.45 MHz without lock (rows ``settle_5m0``,
       ``lock_4m5_5m5``, ``freq_pp``, *open*).
   * - E2
     - At the same corner the locked amplitude is 354 to 357 mVpp at every reference, flat
       after lock, against 327 mVpp at 1.60 V, so the amplitude loop's target follows the
       supply.
     - High
     - The term of the detector comparison that follows the supply is to be found and held
       inside the amplitude budget (*open*). The block benches' balance reads 325.0 mVpp at
       ``ss_hot_hi`` (``make loop-budget``), so the term is not one they hold.
     - Row ``amplitude`` at ``ss_hot_hi`` (357.2 mVpp, *open*).
   * - E3
     - The unit's f_u falls 0.375 % per mV of its input common mode and each unit's output
       common mode spreads by 5.17 mV sigma, so the slave's f0 and Q both spread.
     - High
     - A gm control referenced to each pair's own source common mode (*open*).
     - ``slave_fc_sigma``: 3.24 % over 19 of 20 samples (*open*); ``make unit-cm-mc``.
   * - E4
     - The two detectors differ by about 11 % sigma of their signal term, and one tuner
       sample's amplitude lies above the fast path's trip, so its amplitude loop relaxes and
       its slave sample gives no value.
     - High
     - The detectors exchange their inputs and outputs on a clock from the logic (*open*).
     - ``make det-mismatch`` (10.6 % sample sigma); ``slave_fc_sigma`` sample 2 (*open*).
   * - E5
     - With mismatch, two of three seeds at ss_hot with 5.5 MHz stay 17 to 21 % low.
     - High
     - Same as E1 (*open*).
     - ``make mismatch-acquisition`` (*open*, ``mismatch_acquisition``).
   * - E6
     - Magic numbered the extracted capacitors in a different order on every run, so two
       clones simulated different netlists, and one slave sample's held operating point
       could stall until the bench's 30 minutes ran out.
     - Medium
     - ``scripts/merge_fingers.py`` writes the capacitors sorted by their nodes and numbers
       them again. The held operating point runs Newton, ngspice's dynamic gmin stepping and
       then a ladder of twenty source steps in place of the adaptive source stepping, whose
       step can shrink without end, so a sample that cannot converge fails with ngspice's
       error.
     - ``make layout-repeat`` in CI (two builds compared byte for byte). The held operating
       point is still *open*: in the CI of 0559aea slave samples 17 and 19 stalled in it for
       over 29 minutes.
   * - F1
     - A steering rule on the count alone reads the silent start as a slow master, and a
       stopped ``clk_ref`` would hold a request on.
     - High
     - Steering only on windows that begin after ``vco_clk`` has run, never on the first
       window or a count below 30 % of nominal, and a reference window timed out from
       ``vco_clk`` (*open*, with the steering).
     - Not built yet.
   * - F2
     - Behind the detectors' exchange the fast path would see their difference alternate and
       trip in every exchange period.
     - High
     - A sensor of its own for the fast path (*open*, with the exchange).
     - Not built yet.
   * - F3
     - A 60 us acquisition misses the lock grid, and ``lock`` then rises after the run.
     - Medium
     - Settled by 47 us at 4.5 MHz and 39 us at 5.5 MHz, both runs 100 us long (*open*).
     - Not built yet.
   * - F4
     - A fixed steering step cannot meet the time budget over the 1.8 spread of the loop gain.
     - High
     - A charge proportional to the count error, sized with the model (*open*).
     - Not built yet.
   * - F5
     - The slave's random budget was summed wrongly.
     - Medium
     - Unit budgets of 0.45 % for f_u, 0.3 % for G_A/G_B and 0.1 degree of phase (*open*).
     - Not built yet.
   * - F6
     - CI time with the fifth corner was counted at the old rate.
     - Low
     - The CI time is measured again with the fifth corner and the model bench in.
     - README, run time.
   * - G1
     - When ``lock`` rose, the gear change moved single cycles 1 to 2 % off; the 8-cycle reading
       hid it.
     - High
     - Steered, sliced detector outputs; filter switch delayed (failure note "Frequency step
       at the gear change").
     - ``gear_step``, per-cycle ``settle_5m0``.
   * - G2
     - A 10 ns supply ramp and a 1 us reset left the presets unsettled, and the master did not
       lock.
     - Medium
     - ``rst_n`` is held low at least 2 us after ``vdd`` reaches 1.60 V.
     - ``short_reset``, ``short_reset_function``.
   * - G3
     - The datasheet claimed the channel's cutoff tracks the reference, left out the load unit
       from the supply current and the other processes from the amplitude miss.
     - Low
     - Statements narrowed.
     - Datasheet, README, ``signoff/pending``.
