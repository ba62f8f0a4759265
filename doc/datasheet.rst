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
       (slave bench, ``vcm_v``, extracted unit)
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
fifth of the load current. Each output's common mode is the next unit's input common mode, and
the degeneration's overdrive follows it, so the next unit's gm falls by about 0.37 % for each
millivolt that it sits above ``vcm``, as much as it rises for a millivolt of ``vtn``. Every
nfet mirror of the unit (its bias diode, the tails, the fixed-load bias and the common-mode
tails) is therefore 2 um long.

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
feeds the Q steering pair. The reference side of the pair is 2.5 times the ``vc`` side, so
that the preset ``vc`` = ``vc_mid`` starts the master about 3 % above 5 MHz at tt and 6 % below
at ss_hot, which balances the two longest pull-ins, ss_hot to 5.5 MHz and ff_cold to 4.5 MHz.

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

The tuner bench runs the whole IP from power-up with discharged loop filters. The slave bench
runs it from reset until ``lock`` rises and the controls agree over three successive
five-period averages, then, in the same ngspice run, holds ``vc`` and ``qint`` at their
averages, asserts reset for the operating point and takes the AC of the slave channel with
its output load. Every device keeps its mismatch draw from lock run to AC, and the held
``vtn`` and ``vqn`` come within 0.04 mV of their averages at every corner. The simulated unit
is the extraction of the drawn layout with each device's fingers folded into one device
(``make layout``, ``scripts/merge_fingers.py``), and the transients keep ngspice's default
truncation tolerance beside the lock detector's code models (``xtrtol``).

.. list-table:: ``signoff run signoff/brotune.toml`` in CI on a clean clone of commit 53f43b9. Extracted ``tune_unit`` (fingers folded) in master and slave, the other cells from their schematics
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
     - 8.8 / 7.2 / 10.0
     - 12.4 / 11.2 / 17.4
     - 11.7 / 14.8 / 26.9
     - 9.7 / 7.8 / 6.0
   * - lock rising at 4.5 / 5.0 / 5.5 MHz (us)
     - 33.4 / 30.5 / 39.5
     - 47.7 / 43.3 / 39.5
     - 47.7 / 43.3 / 51.2
     - 33.4 / 30.5 / 27.9
   * - frequency peak-to-peak after lock at 4.5 / 5.0 / 5.5 MHz (%)
     - 0.028 / 0.156 / 0.030
     - 0.035 / 0.091 / 0.023
     - 0.036 / 0.106 / 0.027
     - 0.026 / 0.137 / 0.021
   * - amplitude at 5 MHz (mVpp)
     - 333.5
     - 318.6
     - 327.7
     - 339.4
   * - start-up peak at 4.5 / 5.0 / 5.5 MHz (mVpp)
     - 427 / 461 / 509
     - 395 / 438 / 547
     - 491 / 500 / 530
     - 428 / 382 / 420
   * - ``vc`` preset error at release (mV)
     - 0.7
     - -4.3
     - -1.3
     - 1.9
   * - supply current at 5 MHz (mA)
     - 1.191
     - 1.143
     - 1.176
     - 1.208
   * - slave -3 dB frequency, -90 degree frequency (MHz) and Q
     - 4.950, 4.797, 0.731
     - 5.047, 4.836, 0.741
     - 5.059, 4.886, 0.734
     - 4.973, 4.768, 0.740
   * - slave DC gain
     - 1.594
     - 1.462
     - 1.443
     - 1.819
   * - ``vtn`` ripple at lock, peak-to-peak (mV)
     - 0.99
     - 0.91
     - 0.51
     - 1.54
   * - slave cutoff against ``vtn`` (MHz/V)
     - 21.4
     - 24.1
     - 11.3
     - 33.6
   * - ``vcm`` at lock (V)
     - 1.054
     - 1.065
     - 1.104
     - 1.014
   * - common-mode loop phase margin (deg)
     - 66.8
     - 74.1
     - 72.0
     - 62.8

The lock transient at 5 MHz at the four corners (``make tuner-corners-png`` from the runs of
the table):

.. image:: tuner_corners.png

Each tuner run ends 16 us after ``lock`` rises, which holds the 10 us span of the frequency's
peak-to-peak that starts 5 us after the rise. At 5 MHz the frequency is inside 0.5 % within
15 us at every corner and stays within 0.16 % after ``lock``. The amplitude overshoots to 382
to 500 mVpp, is pulled back by the fast path and then the PI loop, and settles from above over
about 20 to 30 us, with no ringing after that. At ss_hot the oscillation grows at about 8 us
while the frequency is still 5 to 9 % low, the amplitude peaks at 483 mVpp, the fast path
pulls it down to 114 mVpp for about one microsecond (one cycle at 11.5 us), and it peaks again
at 500 mVpp before it settles; the frequency is inside 0.5 % from 14.8 us. At ss_cold the
oscillation starts about 4 us later than at the other corners. ``lock`` rises at the first possible window, 30.5 us at
5 MHz, except at ss_cold and ss_hot, one window later. The twelve runs at 4.5, 5.0 and 5.5 MHz
read the same way (frequency and amplitude every 4 or 6 us); the longest pull-in is ss_hot
with 5.5 MHz, 26.9 us, from a start 16.5 % low, and the highest start-up peak is ss_cold with
5.5 MHz, 547 mVpp. The slave's -3 dB point is 1.0 % below to 1.2 % above 5 MHz with Q 0.731 to
0.741.
``signoff/pending`` lists every row that is not met.

Reset held for 100 us (``make long-reset``, tt, 5 MHz, on the circuit before the B pair, the
dummy detectors and the V/I preset changed; not rerun since): ``m1`` stays below
0.3 mVpp in reset, the frequency settles 7.8 us after release, ``lock`` rises 27.5 us after it,
the start-up peak is 564 mVpp and the locked amplitude 333 mVpp.

Node loads
----------

The ``loads`` bench drives each of ``m1``, ``m2``, ``s1`` and ``s2`` at 5 MHz with all its
loads placed as on chip, at the tt locked controls, the phase detector averaged over both
clock states and the comparator taken at 332 mVpp. ``m1`` carries the detector (105 fF a side
at tt), the comparator (31 fF) and the phase detector (19 fF). ``m2`` and ``s1`` carry a dummy
detector and 50 fF of MIM in their place, ``s2`` a dummy detector, so that each slave node
carries its master twin's gate loads and loss at every corner. Per side, from
``signoff sim signoff/brotune.toml loads --corner C`` (extracted unit, other cells from their
schematics):

.. list-table::
   :header-rows: 1

   * - fF
     - bound
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - ``m2`` less ``m1``
     - 20
     - -1.2
     - +2.7
     - +8.1
     - -10.7
   * - ``s1`` less ``m1``
     - 10
     - +1.3
     - +4.8
     - +9.4
     - -7.3
   * - ``s2`` less ``m2``
     - 100
     - +80.9
     - +74.9
     - +77.8
     - +84.0

Detector mismatch
-----------------

``make det-mismatch`` runs the two detectors on their schematic bias and ``tune_qamp`` at tt
with 20 fixed mismatch seeds, 325 mVpp sine against 230 mVpp square. The detectors differ by
12.8 % sigma of the signal term (mean 5.0 %), which moves the locked amplitude by 6.4 % sigma
against the plan's 2 %. Nearly all of it is the squarers' threshold offset acting on a
quiescent current nine times the signal term. It stands in ``signoff/pending``.

Slave matching
--------------

The slave follows the master only as far as their units match. The main source of the slave
cutoff's spread is each unit's output common mode, for the reason given under Operation.
``make unit-cm-mc`` takes one unit on its own bias at tt with 20 fixed seeds (schematic): its
output common mode sits 23.2 mV above ``vcm`` on average and spreads by 5.17 mV sigma, against
8.76 mV with 1 um mirrors. The rest of the spread comes from the fixed-load bias, the tails
and the bias mirrors of ``tune_bias``. ``slave_fc_sigma`` stands in ``signoff/pending``; the
failure notes on the slave cutoff spread and on the high-gain common-mode loop give the runs
and the three attempts.

Mismatch acquisition
--------------------

``make mismatch-acquisition`` runs the tuner from reset with three fixed mismatch seeds and
the nominal run (extracted unit, other cells from their schematics). At ff_cold with 4.5 MHz
all four lock: settle 7.5 to 9.9 us, ``lock`` at 33.4 us. At ss_hot with 5.5 MHz the nominal
run settles in 26.3 us and locks at 51.2 us, seed 1 settles in 49.4 us, and seeds 2 and 3 stay
17 to 21 % low to the end of the 85 us run: the master starts beyond the wide gear's lock-in
range there, and the beat note's pull-in current of about 0.3 uA does not overcome the
seeds' offsets. The PD's own offset is 0.052 uA sigma in the wide gear at ss and 100 C and
0.064 uA at tt (``make pd-offset-mc``, 20 seeds). The row stands in ``signoff/pending``; the
design-failure note on mismatch acquisition has the waveforms and the planned fix.

Loop budgets
------------

Tuning range, frequency loop and amplitude loop from the block benches of
``make loop-budget`` (``benches/blocks/budget_*.sp``, schematic cells, ``vc`` at the 5 MHz
point of each corner; run after the V/I's reference device went to 2.5 times its ``vc``
device). The plan's bound is in the second column. The PD gain is the average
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
     - 2.20582
     - 1.90668
     - 1.758
     - 2.88343
   * - ``fu_vc_max_mhz``
     - 
     - 10.6836
     - 8.17161
     - 6.93884
     - 14.2964
   * - ``false_low_margin_mhz``
     - > 0
     - 0.372487
     - 0.0733467
     - -0.0753333
     - 1.0501
   * - ``false_high_margin_mhz``
     - > 0
     - 2.8164
     - 5.32839
     - 6.56116
     - -0.7964
   * - ``vc_4m05_v``
     - 
     - 0.966847
     - 0.996796
     - 1.0214
     - 0.902292
   * - ``vc_6m05_v``
     - 
     - 1.08375
     - 1.10137
     - 1.21369
     - 0.989134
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
     - 3.40547
     - 2.82343
     - 2.45831
     - 4.54593
   * - ``fu_usable_high_mhz``
     - 
     - 9.6042
     - 7.59129
     - 6.7041
     - 12.8918
   * - ``vc_margin_low_v``
     - >= 0.15
     - 0.0418469
     - 0.0717965
     - 0.146403
     - -0.0227082
   * - ``vc_margin_high_v``
     - >= 0.15
     - 0.291253
     - 0.123631
     - 0.111311
     - 0.385866
   * - ``q_null_missing_points``
     - 
     - 0
     - 0
     - 0
     - 0
   * - ``q_lead_vqn0_range_min_deg``
     - > 0
     - 2.47816
     - 2.34524
     - 3.04612
     - 2.53429
   * - ``q_lag_preset_range_min_deg``
     - 
     - 1.73087
     - 1.37583
     - -0.16662
     - 1.83296
   * - ``q_lag_preset_range_max_deg``
     - 
     - 2.7522
     - 2.54068
     - 1.74474
     - 2.90747
   * - ``vc_5m0_v``
     - 
     - 1.02145
     - 1.04499
     - 1.10543
     - 0.946454
   * - ``fu_lock_mhz``
     - 
     - 4.99916
     - 5.00042
     - 5.00173
     - 4.99974
   * - ``vtn_5m0_v``
     - 
     - 1.13381
     - 1.12933
     - 1.30325
     - 1.0361
   * - ``vqn_lock_v``
     - 
     - 0.592447
     - 0.632473
     - 0.578292
     - 0.609807
   * - ``kvco_mhz_per_v``
     - 
     - 17.2902
     - 19.3839
     - 10.7414
     - 23.6701
   * - ``q_lead_vqn0_deg``
     - > 0
     - 3.78949
     - 3.02733
     - 3.74192
     - 4.72085
   * - ``vqn_preset_v``
     - 
     - 0.627867
     - 0.666524
     - 0.607944
     - 0.629727
   * - ``q_lag_preset_deg``
     - 3 to 5
     - 2.365
     - 2.24572
     - 1.43133
     - 1.77613
   * - ``vqn_preset_reset_v``
     - 
     - 0.627867
     - 0.666524
     - 0.607944
     - 0.629727
   * - ``q_lag_preset_reset_deg``
     - 3 to 5
     - 2.365
     - 2.24572
     - 1.43133
     - 1.77613
   * - ``q_slope_deg_per_v``
     - 
     - 58.452
     - 55.703
     - 44.684
     - 81.551
   * - ``lpf_wide_leak_us``
     - 
     - 0.068644
     - 0.0742205
     - 0.0943156
     - 0.064004
   * - ``lpf_wide_c_total_pf``
     - 
     - 99.0055
     - 100.028
     - 98.7672
     - 98.8706
   * - ``lpf_wide_c2_pf``
     - 
     - 2.08912
     - 2.10852
     - 2.08543
     - 2.09055
   * - ``lpf_wide_r_kohm``
     - 
     - 17.4711
     - 18.4162
     - 29.609
     - 11.3801
   * - ``lpf_wide_zero_khz``
     - 
     - 93.9947
     - 88.2573
     - 55.597
     - 144.507
   * - ``lpf_narrow_leak_us``
     - 
     - 0.0305719
     - 0.0325192
     - 0.043864
     - 0.026336
   * - ``lpf_narrow_c_total_pf``
     - 
     - 98.8722
     - 99.8757
     - 98.3917
     - 98.8141
   * - ``lpf_narrow_c2_pf``
     - 
     - 2.08204
     - 2.1006
     - 2.07926
     - 2.08275
   * - ``lpf_narrow_r_kohm``
     - 
     - 34.9373
     - 36.8341
     - 59.254
     - 22.7527
   * - ``lpf_narrow_zero_khz``
     - 
     - 47.0651
     - 44.1918
     - 27.8882
     - 72.3135
   * - ``pd_wide_ua_per_rad``
     - 
     - 1.71573
     - 1.7983
     - 1.40779
     - 1.95891
   * - ``pd_narrow_ua_per_rad``
     - 
     - 0.428512
     - 0.447586
     - 0.351029
     - 0.490936
   * - ``pd_quadrature_deg``
     - 
     - 269.256
     - 268.601
     - 268.61
     - 269.552
   * - ``pd_offset_mrad``
     - 
     - -9.66393
     - -17.2467
     - -20.339
     - -3.33892
   * - ``vi_gain``
     - 
     - 0.812787
     - 0.805456
     - 0.932019
     - 0.715663
   * - ``pll_wide_fc_khz``
     - >= 500
     - 502.156
     - 607.194
     - 417.347
     - 526.42
   * - ``pll_wide_pm_deg``
     - >= 50
     - 55.9613
     - 51.7181
     - 51.0325
     - 55.5335
   * - ``pll_wide_outer_deg``
     - <= 20
     - 17.0247
     - 21.7597
     - 22.3955
     - 14.7002
   * - ``pll_narrow_fc_khz``
     - 
     - 254.554
     - 309.658
     - 214.724
     - 266.418
   * - ``pll_narrow_pm_deg``
     - >= 50
     - 64.2691
     - 62.1036
     - 61.5277
     - 62.9035
   * - ``pll_narrow_outer_deg``
     - <= 20
     - 8.77406
     - 11.3998
     - 11.8624
     - 7.46096
   * - ``det_gain_ua_per_v``
     - 
     - 2.18028
     - 4.86655
     - 2.41462
     - 2.23265
   * - ``amp_balance_mvpp``
     - 
     - 324.651
     - 322.978
     - 323.401
     - 325.784
   * - ``qamp_gain_mohm``
     - 
     - 7.77057
     - 6.74117
     - 7.53369
     - 6.50197
   * - ``dsigma_dvqn_per_us_v``
     - 
     - 32.0445
     - 30.5452
     - 24.5092
     - 44.713
   * - ``amp_fc_khz``
     - 
     - 125.049
     - 245.64
     - 163.816
     - 122.449
   * - ``amp_pm_deg``
     - >= 50
     - 61.2303
     - 49.0909
     - 60.4527
     - 54.5847
   * - ``amp_fc_ratio``
     - >= 3
     - 2.03563
     - 1.26062
     - 1.31076
     - 2.17574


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
