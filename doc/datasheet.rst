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
``vtn`` and ``vqn`` come within 0.07 mV of their averages at every corner. The simulated unit
is the extraction of the drawn layout with each device's fingers folded into one device
(``make layout``, ``scripts/merge_fingers.py``), and the transients keep ngspice's default
truncation tolerance beside the lock detector's code models (``xtrtol``).

.. list-table:: ``signoff run signoff/brotune.toml`` in CI on a clean clone of commit 445bb68. Extracted ``tune_unit`` (fingers folded) in master and slave, the other cells from their schematics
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
     - 9.1 / 7.2 / 9.8
     - 13.3 / 12.3 / 18.9
     - 11.3 / 10.0 / 45.4
     - 10.2 / 7.9 / 7.4
   * - lock rising at 4.5 / 5.0 / 5.5 MHz (us)
     - 33.4 / 30.5 / 39.5
     - 47.7 / 43.3 / 39.5
     - 47.7 / 43.3 / 62.8
     - 33.4 / 30.5 / 27.9
   * - frequency peak-to-peak after lock at 4.5 / 5.0 / 5.5 MHz (%)
     - 0.023 / 0.128 / 0.025
     - 0.031 / 0.117 / 0.023
     - 0.036 / 0.103 / 0.019
     - 0.026 / 0.144 / 0.029
   * - amplitude at 5 MHz (mVpp)
     - 333.2
     - 318.7
     - 327.4
     - 338.0
   * - start-up peak at 4.5 / 5.0 / 5.5 MHz (mVpp)
     - 423 / 453 / 507
     - 425 / 481 / 540
     - 482 / 498 / 529
     - 428 / 383 / 426
   * - ``vc`` preset error at release (mV)
     - 0.7
     - -4.3
     - -1.3
     - 1.9
   * - supply current at 5 MHz (mA)
     - 1.152
     - 1.089
     - 1.144
     - 1.165
   * - slave -3 dB frequency, -90 degree frequency (MHz) and Q
     - 4.958, 4.802, 0.732
     - 5.082, 4.855, 0.744
     - 5.060, 4.890, 0.734
     - 4.981, 4.767, 0.742
   * - slave DC gain
     - 1.595
     - 1.480
     - 1.448
     - 1.814
   * - ``vtn`` ripple at lock, peak-to-peak (mV)
     - 1.20
     - 0.99
     - 0.75
     - 1.58
   * - slave cutoff against ``vtn`` (MHz/V)
     - 21.1
     - 23.6
     - 11.1
     - 33.3
   * - ``vcm`` at lock (V)
     - 1.054
     - 1.065
     - 1.104
     - 1.014
   * - common-mode loop phase margin (deg)
     - 66.9
     - 73.6
     - 71.9
     - 62.9

The lock transient at 5 MHz at the four corners (``make tuner-corners-png`` from the runs of
the table):

.. image:: tuner_corners.png

Each tuner run ends 16 us after ``lock`` rises, which holds the 10 us span of the frequency's
peak-to-peak that starts 5 us after the rise. At 5 MHz the frequency is inside 0.5 % within
12.3 us at every corner and stays within 0.15 % after ``lock``. The amplitude overshoots to 383
to 498 mVpp, is pulled back by the fast path and then the PI loop, and settles from above over
about 20 to 30 us, with no ringing after that. At ss_hot the oscillation grows from about 6 us
while the frequency is still 8 to 9 % low, peaks at 498 mVpp at 9 us and decays without a dip.
At ss_cold the oscillation starts about 4 us later than at the other corners. ``lock`` rises at
the first possible window, 30.5 us at 5 MHz, except at ss_cold and ss_hot, one window later.
The twelve runs at 4.5, 5.0 and 5.5 MHz read the same way (frequency and amplitude every 3 us),
except ss_hot with 5.5 MHz, the longest pull-in. It starts 18 % low, the fast path pulls the
amplitude down to 160 mVpp at 12 us, and the frequency creeps from 17 % to 8 % low between 12
and 42 us before it pulls in at 44 us; it is inside 0.5 % from 45.4 us and ``lock`` rises at
62.8 us. With 1 um mirrors the same run started 16.5 % low and took 26.9 us, because the
2 um tails and bias diode lower the unit's f_u at a given ``vc`` by 2 to 4 % (``make
loop-budget``). The highest start-up peak is ss_cold with 5.5 MHz, 540 mVpp. The slave's -3 dB
point is 0.8 % below to 1.6 % above 5 MHz with Q 0.732 to 0.744.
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
     - +9.3
     - -7.3
   * - ``s2`` less ``m2``
     - 100
     - +95.0
     - +89.3
     - +93.8
     - +96.5

``s2`` carries the B inputs of both slave units where ``m2`` carries one A input. With the
2 um tails ``s2`` less ``m2`` rose from +81.0 to +95.0 fF at tt; the cause was not traced.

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
and the bias mirrors of ``tune_bias``. In CI on a clean clone of 445bb68 (extracted unit) the
slave cutoff spreads by 3.24 % sigma over the 19 samples that gave a value, against 5.65 % with
1 um mirrors. ``slave_fc_sigma`` stands in ``signoff/pending``; the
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
point of each corner; run with the unit's 2 um mirrors). The plan's bound is in the second
column. The PD gain is the average over a clock period from transients at two phase offsets;
the loop gain multiplies it by the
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
     - 2.11859
     - 1.79818
     - 1.70417
     - 2.75486
   * - ``fu_vc_max_mhz``
     - 
     - 10.5363
     - 8.00406
     - 6.86149
     - 14.0693
   * - ``false_low_margin_mhz``
     - > 0
     - 0.285257
     - -0.0351533
     - -0.129163
     - 0.921527
   * - ``false_high_margin_mhz``
     - > 0
     - 2.9637
     - 5.49594
     - 6.63851
     - -0.5693
   * - ``vc_4m05_v``
     - 
     - 0.972453
     - 1.0034
     - 1.0266
     - 0.909465
   * - ``vc_6m05_v``
     - 
     - 1.09033
     - 1.10978
     - 1.22194
     - 0.995039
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
     - 3.31152
     - 2.70294
     - 2.40243
     - 4.40592
   * - ``fu_usable_high_mhz``
     - 
     - 9.47372
     - 7.4304
     - 6.63053
     - 12.6794
   * - ``vc_margin_low_v``
     - >= 0.15
     - 0.0474528
     - 0.0784021
     - 0.151599
     - -0.0155352
   * - ``vc_margin_high_v``
     - >= 0.15
     - 0.284672
     - 0.115217
     - 0.103056
     - 0.379961
   * - ``q_null_missing_points``
     - 
     - 0
     - 0
     - 0
     - 0
   * - ``q_lead_vqn0_range_min_deg``
     - > 0
     - 2.58085
     - 2.436
     - 3.11477
     - 2.65906
   * - ``q_lag_preset_range_min_deg``
     - 
     - 1.69407
     - 1.44176
     - -0.16142
     - 1.76111
   * - ``q_lag_preset_range_max_deg``
     - 
     - 2.7137
     - 2.56008
     - 1.73014
     - 2.85689
   * - ``vc_5m0_v``
     - 
     - 1.02734
     - 1.05213
     - 1.11127
     - 0.952461
   * - ``fu_lock_mhz``
     - 
     - 5.00218
     - 5.00125
     - 5.00052
     - 5.00175
   * - ``vtn_5m0_v``
     - 
     - 1.13861
     - 1.13509
     - 1.3087
     - 1.04044
   * - ``vqn_lock_v``
     - 
     - 0.594431
     - 0.633635
     - 0.579398
     - 0.611881
   * - ``kvco_mhz_per_v``
     - 
     - 17.171
     - 19.0794
     - 10.603
     - 23.9602
   * - ``q_lead_vqn0_deg``
     - > 0
     - 3.90541
     - 3.09291
     - 3.7913
     - 4.89029
   * - ``vqn_preset_v``
     - 
     - 0.629353
     - 0.668239
     - 0.608911
     - 0.631674
   * - ``q_lag_preset_deg``
     - 3 to 5
     - 2.35792
     - 2.30934
     - 1.43075
     - 1.79378
   * - ``vqn_preset_reset_v``
     - 
     - 0.629353
     - 0.668239
     - 0.608911
     - 0.631674
   * - ``q_lag_preset_reset_deg``
     - 3 to 5
     - 2.35792
     - 2.30934
     - 1.43075
     - 1.79378
   * - ``q_slope_deg_per_v``
     - 
     - 59.486
     - 56.475
     - 44.995
     - 83.227
   * - ``lpf_wide_leak_us``
     - 
     - 0.0689723
     - 0.0748855
     - 0.0953337
     - 0.0642047
   * - ``lpf_wide_c_total_pf``
     - 
     - 99.0697
     - 100.093
     - 98.8329
     - 98.938
   * - ``lpf_wide_c2_pf``
     - 
     - 2.09008
     - 2.10988
     - 2.08642
     - 2.09158
   * - ``lpf_wide_r_kohm``
     - 
     - 17.4711
     - 18.4162
     - 29.609
     - 11.3801
   * - ``lpf_wide_zero_khz``
     - 
     - 93.9334
     - 88.2004
     - 55.5598
     - 144.408
   * - ``lpf_narrow_leak_us``
     - 
     - 0.0306621
     - 0.0326829
     - 0.0441285
     - 0.0263932
   * - ``lpf_narrow_c_total_pf``
     - 
     - 98.9362
     - 99.9398
     - 98.4568
     - 98.8814
   * - ``lpf_narrow_c2_pf``
     - 
     - 2.083
     - 2.10195
     - 2.08025
     - 2.08378
   * - ``lpf_narrow_r_kohm``
     - 
     - 34.9373
     - 36.8341
     - 59.254
     - 22.7527
   * - ``lpf_narrow_zero_khz``
     - 
     - 47.0345
     - 44.1635
     - 27.8696
     - 72.264
   * - ``pd_wide_ua_per_rad``
     - 
     - 1.71547
     - 1.79811
     - 1.40775
     - 1.95882
   * - ``pd_narrow_ua_per_rad``
     - 
     - 0.428481
     - 0.447532
     - 0.350963
     - 0.490905
   * - ``pd_quadrature_deg``
     - 
     - 269.244
     - 268.586
     - 268.59
     - 269.541
   * - ``pd_offset_mrad``
     - 
     - -9.87904
     - -17.5164
     - -20.6847
     - -3.52229
   * - ``vi_gain``
     - 
     - 0.816344
     - 0.80678
     - 0.932758
     - 0.729594
   * - ``pll_wide_fc_khz``
     - >= 500
     - 498.947
     - 598.589
     - 412.428
     - 532.363
   * - ``pll_wide_pm_deg``
     - >= 50
     - 56.1147
     - 52.1075
     - 51.2638
     - 55.6475
   * - ``pll_wide_outer_deg``
     - <= 20
     - 16.8474
     - 21.3668
     - 22.1837
     - 14.7072
   * - ``pll_narrow_fc_khz``
     - 
     - 252.877
     - 305.03
     - 212.062
     - 269.427
   * - ``pll_narrow_pm_deg``
     - >= 50
     - 64.3502
     - 62.3141
     - 61.667
     - 63.0213
   * - ``pll_narrow_outer_deg``
     - <= 20
     - 8.6765
     - 11.1853
     - 11.7433
     - 7.46395
   * - ``det_gain_ua_per_v``
     - 
     - 2.18031
     - 4.86658
     - 2.41462
     - 2.23262
   * - ``amp_balance_mvpp``
     - 
     - 324.651
     - 322.976
     - 323.401
     - 325.784
   * - ``qamp_gain_mohm``
     - 
     - 7.7851
     - 6.76223
     - 7.54553
     - 6.52382
   * - ``dsigma_dvqn_per_us_v``
     - 
     - 32.6311
     - 30.9736
     - 24.6738
     - 45.6503
   * - ``amp_fc_khz``
     - 
     - 127.31
     - 249.29
     - 165.061
     - 124.793
   * - ``amp_pm_deg``
     - >= 50
     - 61.4726
     - 49.0159
     - 60.3987
     - 55.0285
   * - ``amp_fc_ratio``
     - >= 3
     - 1.9863
     - 1.22359
     - 1.28475
     - 2.15898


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
