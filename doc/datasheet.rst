brotune datasheet
=================

brotune locks a quadrature oscillator of two integrator units to the reference clock and holds
its amplitude at 325 mVpp differential. The gm bus ``vtn`` and the Q bus ``vqn`` that achieve
this tune the slave biquad and any other channel built from the same unit. Every figure below
names the run that made it and whether it comes from the schematic cells or the extracted unit.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 1.60 to 1.98 V
   * - ``ibias``
     - input
     - 10 uA sourced into the pin by the host
   * - ``clk_ref``
     - input
     - 4.5 to 5.5 MHz CMOS reference clock
   * - ``sq_p``, ``sq_n``
     - input
     - 230 mVpp differential square reference, any common mode near 0.9 V (AC-coupled inside)
   * - ``rst_n``
     - input
     - host reset; low holds the loop filters and the Q integrator at their presets and
       resets the lock detector
   * - ``vcm``
     - output
     - common-mode reference for the channels' inputs, 1.01 to 1.10 V over the four corners
       (slave bench, ``vcm_lock``, schematic)
   * - ``vtn``, ``vqn``
     - output
     - gm and Q tuning buses, gate loads only
   * - ``in_p``, ``in_n``
     - input
     - slave input, common mode at ``vcm``
   * - ``out_p``, ``out_n``
     - output
     - slave output; load at most one unit's A input and 50 fF
   * - ``lock``
     - output
     - lock flag, CMOS; it also selects the loop's narrow gear

Operation
---------

The unit is a fully differential OTA with two nfet input pairs. Each pair has its own tail
sources and an nfet in triode between its sources, gated by ``vtn``, so the transconductance
is set by the triode conductance and stays linear over the 325 mVpp swing. Pair B is 4/3 of
pair A at the same current density. That ratio, set from the extracted slave, puts the
slave's Q near 0.72 and its cutoff on 5 MHz, because the Q pair below is stronger at small
signal than at the master's amplitude. A weak cross-coupled
pair on the outputs, whose tail mirrors ``vqn``, supplies the negative conductance that
cancels the unit's excess phase. Each output carries 2.0 pF of ``cap_mim_m3_1``. The
common-mode loop senses both outputs against ``vcm`` in two nfet pairs and drives about a
fifth of the load current.

The phase detector multiplies ``m1`` by the buffered clock. Its output mirror passes 0.4 of
the line current in the wide gear and 0.1 in the narrow gear, 1.7 uA/rad and 0.43 uA/rad at tt
(loop budget, schematic). The loop filter is C2 (2 pF) on ``vc`` in parallel with C1 (about
98 pF, ten pfets in accumulation) in series with R. R sits under C1: two nfets from C1's
bottom plate to ``vss``, gated from ``vdd`` and from the gear, 17 kOhm wide and 35 kOhm narrow at
tt. With its source on ``vss`` the resistor's overdrive is the supply less a threshold, so it
rises at the slow corners, where the phase detector and the VCO gain fall. The V/I converter
is a degenerated pair with unequal tails that compares ``vc`` with ``vc_mid`` above a floor of
1.5 uA. Its output builds ``vtn`` as the units see it: a follower at the A pair's density, a
triode nfet gated from ``vdd`` and a diode of the degeneration's length. A copy of the output
feeds the Q steering pair. The reference side of the pair is three times the ``vc`` side, so
the preset ``vc`` = ``vc_mid`` starts the master close to 5 MHz at every corner.

The amplitude loop squares ``m1`` and the reference square in two identical detectors whose
inputs are AC-coupled onto the bias tap ``vtap``. Cascodes hold both detector drains at one
voltage. The reference current is mirrored against the oscillator's on the error node
``qint``, the top plate of the PI integrator: about 100 pF of pfets in accumulation over a
30 kOhm nfet to ``vss``, arranged like the loop filter. The error node drives the Q steering
pair through a ripple filter. A second pair of detector outputs feeds a one-sided fast path:
when the oscillator's mean square passes 1.15 times the reference's, it pulls ``vqn`` low and
unwinds the integrator.

While ``rst_n`` is low, followers powered only in reset hold ``vc`` at ``vc_mid`` and ``qint``
at ``vtap``, switches hold the bottom plates of C1 and of the Q integrator on ``vss``, the
phase detector's bias is off, the detectors' inputs sit at ``vtap``, and MOS switches short the
differential outputs of U1 and U2. The lock detector counts ``vco_clk`` over 64
reference cycles and raises ``lock`` after two windows within 64 +-1.

Figures
-------

.. list-table:: Tuner, ``signoff run signoff/brotune.toml`` on the circuit before the B pair went from 17/12 to 4/3 of A and the trim on ``m2`` from 110 to 156 fF; slave rows from ``signoff sim ... slave --samples 0`` on the current circuit. Extracted ``tune_unit`` in master and slave, the other cells from their schematics
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - locked at 4.5 / 5.0 / 5.5 MHz
     - yes / yes / yes
     - yes / yes / yes
     - yes / yes / yes
     - yes / yes / yes
   * - settle time at 4.5 / 5.0 / 5.5 MHz (us, from power-up)
     - 11.1 / 9.5 / 10.7
     - 20.8 / 12.4 / 34.3
     - 15.5 / 13.2 / 20.5
     - 14.6 / 8.6 / 10.1
   * - lock rising at 4.5 / 5.0 / 5.5 MHz (us)
     - 47.7 / 30.5 / 39.5
     - 47.7 / 43.3 / 39.5
     - 47.7 / 30.5 / 39.5
     - 47.7 / 30.5 / 39.5
   * - frequency peak-to-peak after lock at 4.5 / 5.0 / 5.5 MHz (%)
     - 0.040 / 0.171 / 0.016
     - 0.034 / 0.072 / 0.032
     - 0.028 / 0.175 / 0.024
     - 0.048 / 0.095 / 0.023
   * - amplitude at 5 MHz (mVpp)
     - 332.7
     - 319.4
     - 328.5
     - 340.3
   * - start-up peak at 4.5 / 5.0 / 5.5 MHz (mVpp)
     - 507 / 504 / 607
     - 603 / 435 / 605
     - 593 / 539 / 576
     - 514 / 439 / 471
   * - ``vc`` preset error at release (mV)
     - 0.7
     - -4.3
     - -1.3
     - 1.9
   * - supply current at 5 MHz (mA)
     - 1.182
     - 1.135
     - 1.168
     - 1.199
   * - slave -3 dB frequency, -90 degree frequency (MHz) and Q
     - 5.020, 4.943, 0.719
     - 5.102, 4.969, 0.727
     - 5.110, 5.016, 0.721
     - 5.055, 4.937, 0.725
   * - slave DC gain
     - 1.576
     - 1.456
     - 1.437
     - 1.793
   * - ``vtn`` ripple at lock, peak-to-peak (mV)
     - 1.01
     - 0.82
     - 0.48
     - 1.33
   * - one unit's f_u at the held controls (MHz)
     - 5.181
     - 4.651
     - 5.009
     - 5.664
   * - common-mode loop phase margin (deg)
     - 68.8
     - 75.2
     - 73.8
     - 64.6

The lock transient at 5 MHz at the four corners (``make tuner-corners-png`` from the runs of
the table):

.. image:: tuner_corners.png

At every corner the frequency is inside 0.5 % within 15 us; the amplitude overshoots to 435 to
540 mVpp, is pulled back by the fast path and then the PI loop, and settles from above over
about 20 us (slowest at ff_cold, 340 mVpp at the end of the run). At ss_hot the amplitude rings
twice before it settles. ``lock`` rises at the first possible window, 30.5 us, except at ss_cold,
one window later. The slave's -3 dB point is 0.4 to 2.2 % above 5 MHz with Q 0.719 to 0.727. The current
circuit's tuner at 5 MHz (``signoff sim ... tuner``) settles in 7.95 us at tt and 10.4 us at
ss_cold, locks at 30.5 and 43.3 us, holds 333.7 and 319.8 mVpp, and draws 1.164 and 1.117 mA.
``signoff/pending`` lists every row that is not met.

Reset held for 100 us (``make long-reset``, tt, 5 MHz, same netlists): ``m1`` stays below
0.3 mVpp in reset, the frequency settles 7.8 us after release, ``lock`` rises 27.5 us after it,
the start-up peak is 564 mVpp and the locked amplitude 333 mVpp.

Node loads
----------

The ``loads`` bench drives each of ``m1``, ``m2``, ``s1`` and ``s2`` at 5 MHz with all its
loads placed as on chip, at the tt locked controls, the phase detector averaged over both
clock states and the comparator taken at 332 mVpp. At tt (extracted unit) ``m2`` is 0.8 fF
above ``m1`` (bound 20), ``s1`` 1.3 fF above ``m1`` (bound 10) and ``s2`` 25.7 fF below ``m2``
(bound 100). ``m1`` carries the detector (105 fF a side), the comparator (31 fF) and the phase
detector (19 fF), so ``m2`` has 156 fF of MIM trim.

Detector mismatch
-----------------

``make det-mismatch`` runs the two detectors on their schematic bias and ``tune_qamp`` at tt
with 20 fixed mismatch seeds, 325 mVpp sine against 230 mVpp square. The detectors differ by
12.8 % sigma of the signal term (mean 5.0 %), which moves the locked amplitude by 6.4 % sigma
against the plan's 2 %. Nearly all of it is the squarers' threshold offset acting on a
quiescent current nine times the signal term. It stands in ``signoff/pending``.

Loop budgets
------------

Tuning range, frequency loop and amplitude loop from the block benches of
``make loop-budget`` (``benches/blocks/budget_*.sp``, schematic cells, ``vc`` at the 5 MHz
point of each corner). The plan's bound is in the second column. The PD gain is the average
over a clock period from transients at two phase offsets; the loop gain multiplies it by the
filter's impedance, the V/I's AC transfer with the whole ``vtn`` bus loaded, the PD's output
mirror and the VCO gain of the range sweep.

.. list-table::
   :header-rows: 1

   * - Figure
     - plan
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - ``fu_vc_min_mhz``
     - 
     - 2.20712
     - 1.91097
     - 1.76048
     - 2.885
   * - ``fu_vc_max_mhz``
     - 
     - 10.5795
     - 8.01757
     - 6.90296
     - 14.2742
   * - ``false_low_margin_mhz``
     - > 0
     - 0.373787
     - 0.0776367
     - -0.0728533
     - 1.05167
   * - ``false_high_margin_mhz``
     - > 0
     - 2.9205
     - 5.48243
     - 6.59704
     - -0.7742
   * - ``vc_4m05_v``
     - 
     - 0.977501
     - 1.0068
     - 1.03288
     - 0.912279
   * - ``vc_6m05_v``
     - 
     - 1.09493
     - 1.11226
     - 1.22802
     - 0.99919
   * - ``pd_vc_low_v``
     - 
     - 0.125
     - 0.105
     - 0.145
     - 0.115
   * - ``pd_vc_high_v``
     - 
     - 1.675
     - 1.495
     - 1.475
     - 1.865
   * - ``vi_vc_low_v``
     - 
     - 0.925
     - 0.925
     - 0.875
     - 0.925
   * - ``vi_vc_high_v``
     - 
     - 1.375
     - 1.225
     - 1.325
     - 1.375
   * - ``vc_usable_low_v``
     - 
     - 0.925
     - 0.925
     - 0.875
     - 0.925
   * - ``vc_usable_high_v``
     - 
     - 1.375
     - 1.225
     - 1.325
     - 1.375
   * - ``fu_usable_low_mhz``
     - 
     - 3.25876
     - 2.69442
     - 2.37431
     - 4.34026
   * - ``fu_usable_high_mhz``
     - 
     - 9.48165
     - 7.42907
     - 6.62901
     - 12.7791
   * - ``vc_margin_low_v``
     - >= 0.15
     - 0.0525007
     - 0.0818042
     - 0.157877
     - -0.0127213
   * - ``vc_margin_high_v``
     - >= 0.15
     - 0.280073
     - 0.11274
     - 0.0969763
     - 0.37581
   * - ``q_null_missing_points``
     - 
     - 0
     - 0
     - 0
     - 0
   * - ``q_lead_vqn0_range_min_deg``
     - > 0
     - 2.55268
     - 2.41379
     - 3.03875
     - 2.59241
   * - ``q_lag_preset_range_min_deg``
     - 
     - 1.52321
     - 1.20481
     - -0.14829
     - 1.60288
   * - ``q_lag_preset_range_max_deg``
     - 
     - 2.68746
     - 2.48896
     - 1.74204
     - 2.85254
   * - ``vc_5m0_v``
     - 
     - 1.03235
     - 1.05531
     - 1.11762
     - 0.95649
   * - ``fu_lock_mhz``
     - 
     - 4.99989
     - 5.00055
     - 4.99935
     - 4.9999
   * - ``vtn_5m0_v``
     - 
     - 1.13393
     - 1.12912
     - 1.30292
     - 1.03613
   * - ``vqn_lock_v``
     - 
     - 0.593591
     - 0.6331
     - 0.577111
     - 0.610689
   * - ``kvco_mhz_per_v``
     - 
     - 17.2136
     - 19.2252
     - 10.6046
     - 23.656
   * - ``q_lead_vqn0_deg``
     - > 0
     - 3.84382
     - 3.05353
     - 3.67381
     - 4.77663
   * - ``vqn_preset_v``
     - 
     - 0.627904
     - 0.666459
     - 0.607884
     - 0.629744
   * - ``q_lag_preset_deg``
     - 
     - 3
     - to
     - 5
     - 2.29654
     - 2.20214
     - 1.47552
     - 1.70172
   * - ``vqn_preset_reset_v``
     - 
     - 0.627904
     - 0.66646
     - 0.607884
     - 0.629744
   * - ``q_lag_preset_reset_deg``
     - 
     - 3
     - to
     - 5
     - 2.29654
     - 2.20226
     - 1.47552
     - 1.70172
   * - ``q_slope_deg_per_v``
     - 
     - 58.931
     - 56.008
     - 44.224
     - 82.075
   * - ``lpf_wide_leak_us``
     - 
     - 0.0692558
     - 0.0751883
     - 0.0964792
     - 0.0643408
   * - ``lpf_wide_c_total_pf``
     - 
     - 99.1242
     - 100.122
     - 98.9038
     - 98.9834
   * - ``lpf_wide_c2_pf``
     - 
     - 2.09123
     - 2.11048
     - 2.08753
     - 2.09293
   * - ``lpf_wide_r_kohm``
     - 
     - 17.4711
     - 18.4162
     - 29.609
     - 11.3801
   * - ``lpf_wide_zero_khz``
     - 
     - 93.8818
     - 88.1751
     - 55.5198
     - 144.343
   * - ``lpf_narrow_leak_us``
     - 
     - 0.0307397
     - 0.032757
     - 0.0444236
     - 0.0264318
   * - ``lpf_narrow_c_total_pf``
     - 
     - 98.9904
     - 99.9684
     - 98.5271
     - 98.9268
   * - ``lpf_narrow_c2_pf``
     - 
     - 2.08414
     - 2.10255
     - 2.08135
     - 2.08513
   * - ``lpf_narrow_r_kohm``
     - 
     - 34.9373
     - 36.8341
     - 59.254
     - 22.7527
   * - ``lpf_narrow_zero_khz``
     - 
     - 47.0087
     - 44.1508
     - 27.8496
     - 72.2311
   * - ``pd_wide_ua_per_rad``
     - 
     - 1.71537
     - 1.79802
     - 1.40746
     - 1.95875
   * - ``pd_narrow_ua_per_rad``
     - 
     - 0.428455
     - 0.447508
     - 0.350921
     - 0.490885
   * - ``pd_quadrature_deg``
     - 
     - 269.234
     - 268.579
     - 268.568
     - 269.535
   * - ``pd_offset_mrad``
     - 
     - -10.0622
     - -17.6375
     - -21.0691
     - -3.64562
   * - ``vi_gain``
     - 
     - 0.810446
     - 0.798708
     - 0.91972
     - 0.716325
   * - ``pll_wide_fc_khz``
     - >= 500
     - 499.519
     - 601.672
     - 411.684
     - 525.727
   * - ``pll_wide_pm_deg``
     - >= 50
     - 55.7278
     - 51.5126
     - 50.9115
     - 55.2983
   * - ``pll_wide_outer_deg``
     - <= 20
     - 17.2421
     - 21.9624
     - 22.5396
     - 14.934
   * - ``pll_narrow_fc_khz``
     - 
     - 253.377
     - 307.065
     - 211.952
     - 266.18
   * - ``pll_narrow_pm_deg``
     - >= 50
     - 64.1451
     - 61.984
     - 61.4594
     - 62.7827
   * - ``pll_narrow_outer_deg``
     - <= 20
     - 8.88981
     - 11.5165
     - 11.9521
     - 7.58448
   * - ``det_gain_ua_per_v``
     - 
     - 2.18025
     - 4.86655
     - 2.41465
     - 2.23262
   * - ``amp_balance_mvpp``
     - 
     - 324.651
     - 322.978
     - 323.401
     - 325.784
   * - ``qamp_gain_mohm``
     - 
     - 7.76204
     - 6.73426
     - 7.54268
     - 6.49557
   * - ``dsigma_dvqn_per_us_v``
     - 
     - 32.3118
     - 30.7132
     - 24.2454
     - 45.0018
   * - ``amp_fc_khz``
     - 
     - 125.879
     - 246.445
     - 162.356
     - 122.942
   * - ``amp_pm_deg``
     - >= 50
     - 61.3355
     - 48.9572
     - 60.575
     - 54.6906
   * - ``amp_fc_ratio``
     - >= 3
     - 2.01286
     - 1.24598
     - 1.30548
     - 2.16509

Block benches
-------------

Detector (``make det-cm``, schematic, one run per corner). The signal term is the detector
current with 325 mVpp at 5 MHz less its no-signal current. The departure compares the
conversion of the sine with that of the 230 mVpp square of equal RMS.

.. list-table::
   :header-rows: 1

   * - Corner
     - Signal (uA)
     - Departure (%)
     - Common mode (% per mV)
     - Settled after ramp (us)
   * - tt
     - 0.45
     - -0.22
     - 2e-5
     - 2.0
   * - ss_cold
     - 1.27
     - 4.5
     - 0.11
     - 9.0
   * - ss_hot
     - 0.53
     - 0.87
     - 0.013
     - 6.6
   * - ff_cold
     - 0.47
     - -0.87
     - 0
     - 1.0

Phase detector (``make pd-harmonics``, tt, schematic): conversion 4.27 uA at the fundamental,
1.42, 0.85 and 0.61 uA at 3, 5 and 7 times (1/3, 1/5 and 1/7, so the lower pair does not
switch), 0.0002 uA for the 7/5 term, narrow to wide ratio 0.250, offset -0.011 uA.
