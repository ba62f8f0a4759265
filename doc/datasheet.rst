brotune datasheet
=================

brotune is the master-slave tuning IP for the 5 MHz gm-C channels of a SKY130 video front end.
A quadrature oscillator of two integrator units is phase-locked to the reference clock and
held at 325 mVpp differential. The gm bus ``vtn`` and the Q bus ``vqn`` that achieve this tune
the slave Butterworth biquad in this IP and any other channel built from the same unit, with
no trim. Every figure below names the run that made it and whether it comes from the model,
the schematic cells or the extracted unit.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - supply ``vdd``
     - 1.60 to 1.98 V
   * - temperature
     - -20 to 100 C
   * - reference clock ``clk_ref``
     - 4.5 to 5.5 MHz, CMOS
   * - reference square ``sq_p``, ``sq_n``
     - 230 mVpp differential at the reference frequency
   * - bias current into ``ibias``
     - 10 uA

The corners that every row is held at are tt (1.80 V, 27 C), ss_cold (1.60 V, -20 C),
ss_hot (1.60 V, 100 C), ss_hot_hi (1.98 V, 100 C) and ff_cold (1.98 V, -20 C). The ss corners
take the kit's high resistors and capacitors and ff_cold its low ones.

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
       resets the lock detector; held low for at least 2 us after ``vdd`` reaches 1.60 V
   * - ``vcm``
     - output
     - common-mode reference for the channels' inputs, 1.01 to 1.12 V over the five corners
       (slave bench, ``vcm_v``, extracted unit, CI of ecaacea)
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

The phase detector multiplies ``m1`` by the buffered clock. Its output mirrors pass 0.4 of
the line current into ``vc`` in the wide gear and 0.1 in the narrow gear, 1.7 uA/rad and
0.43 uA/rad at tt (loop budget, schematic). Every output device carries its current in both
gears: in the narrow gear three quarters of the nfet and of the pfet output are steered away
from ``vc``, to ``vdd`` and ``vss``, so that no bias or line node moves when the gear changes.
The steered part is three slices, which switch one after another about 0.3 us apart (0.2 us at
ff_cold, 0.5 us at ss_hot), because ``lock`` changes on a clock edge, where the detector's
10 MHz ripple on ``vc`` peaks, and a single step there moves the frequency of the next cycle.
The loop filter is C2 (2 pF) on ``vc`` in parallel with C1 (about 98 pF, ten pfets in
accumulation) in series with R. R sits under C1: two nfets from C1's bottom plate to ``vss``,
both gated from ``vdd``, 17 kOhm wide and 35 kOhm narrow at tt. In the narrow gear a small
switch opens the source of one of them, so that the resistor's own channel charge stays out
of ``rc1``. It opens about 1 us after ``lock`` rises (0.7 us at ff_cold, 1.7 us at ss_hot), a
cycle or more after the detector's last slice. With its source on ``vss`` the
resistor's overdrive is the supply less a threshold, so it rises at the slow corners, where
the phase detector and the VCO gain fall. The V/I converter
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
reference cycles and raises ``lock`` after two windows within 64 +-1 (see Lock detector).

Use
---

The host sources 10 uA into ``ibias``, drives ``clk_ref`` and the 230 mVpp square at the
channel's tuning frequency, and holds ``rst_n`` low for at least 2 us after ``vdd`` has reached
1.60 V, because the presets of ``vc`` and of the Q integrator settle only in reset. With the
supply ramped in 10 ns, a 2 us reset meets ``settle_5m0`` and ``function`` at every corner where
they are met with the bench's longer reset (rows ``short_reset`` and ``short_reset_function``,
CI on a clean clone of ecaacea). A 1.5 us reset also locked at every corner, a 1.25 us reset
left the master unlocked at ss_cold and ss_hot_hi, and a 1 us reset at every corner (tuner
bench under ``signoff sim``, on this circuit with a shorter delay on the filter's gear switch,
which acts only once ``lock`` rises). The square's amplitude sets the master's: its RMS equals
the oscillator's at lock. After release the frequency settles and ``lock`` rises after two
windows of 64 reference cycles within one count (times under Performance). A channel built
from ``tune_unit`` takes ``vtn`` and ``vqn`` on its gates and ``vcm`` as its input common mode. Its
unity-gain frequency then follows the reference in the ratio of its capacitors to the master's,
a few per cent low at small signal, because the units' gm is lower there than at the master's
325 mVpp (the slave's -90 degree frequency under Performance, 1.9 to 4.6 % below 5 MHz). The
slave's -3 dB point lies on 5 MHz only because its Q is set to 0.72 to 0.74, so a channel that
cannot take up this error in its Q sits up to about 5 % low. Each channel's bus load adds to
the 150 fF of wiring that the benches place on ``vtn`` and ``vqn``.
The master's outputs are shorted while ``rst_n`` is low, so that a long reset starts like a
short one (``make long-reset``, below).

Performance
-----------

Every row of the specification at every corner, from ``signoff run signoff/brotune.toml`` in
CI on a clean clone of commit ecaacea (``make test``). Transistor rows use the extracted
``tune_unit`` (Magic layout, capacitance only, fingers folded) in master and slave and every
other cell from its schematic; ``model`` marks a figure from the model bench. The tuner runs
from power-up with discharged loop filters and reset released at 3 us, and reads the
frequency over each cycle of ``m1``. Rows marked *open* stand in ``signoff/pending`` with
their reasons.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ss_hot_hi
     - ff_cold
   * - ``settle_5m0`` (us, 5 MHz, extracted)
     - at most 40
     - 6.6
     - 11.8
     - 12.8
     - 41.2 (*open*)
     - 8.2
   * - ``lock_4m5_5m5`` (us, 4.5 / 5.5 MHz, extracted)
     - at most 80
     - 7.3 / 9.4
     - 15.9 / 18.3
     - 9.7 / 33.4
     - 11.5 / no lock (*open*)
     - 9.1 / 8.7
   * - ``amplitude`` (mVpp, extracted)
     - 308.75 to 341.25
     - 332.8
     - 318.8
     - 327.8
     - 355.4 (*open*)
     - 338.6
   * - ``slave_fc`` (% off 5 MHz, -3 dB point in MHz, extracted)
     - at most 3
     - 0.90 (4.955)
     - 1.80 (5.090)
     - 1.15 (5.057)
     - 0.19 (5.009)
     - 0.35 (4.983)
   * - ``slave_q`` (extracted)
     - 0.6364 to 0.7778
     - 0.732
     - 0.744
     - 0.734
     - 0.723
     - 0.742
   * - ``slave_fc_sigma`` (%, 20 samples, extracted)
     - at most 1
     - 2.78 over 18 samples (*open*)
     - 
     - 
     - 
     - 
   * - ``supply_current`` (mA, extracted, with the slave's load unit)
     - at most 3.5
     - 1.158
     - 1.094
     - 1.150
     - 1.209
     - 1.171
   * - ``function_tt``, ``function`` (locked at 5 MHz, extracted)
     - locked
     - yes
     - yes
     - yes
     - yes (at 68.9 us)
     - yes
   * - ``cmfb_phase_margin`` (deg, extracted)
     - at least 45
     - 66.9
     - 73.6
     - 71.9
     - 68.0
     - 62.9
   * - ``pll_phase_margin`` (deg, lower gear, model)
     - at least 45
     - 57.5
     - 53.6
     - 52.8
     - 60.2
     - 56.0
   * - ``amp_phase_margin`` (deg, model)
     - at least 45
     - 62.2
     - 50.4
     - 61.8
     - 62.6
     - 55.7
   * - ``model_vc`` (%, model against extracted)
     - at most 5
     - 1.30
     - 0.61
     - 0.86
     - 1.31
     - 3.47
   * - ``model_hd3`` (dBc, model, stretch)
     - below -40
     - -55.9
     - -58.3
     - -59.2
     - -59.9
     - -48.6
   * - ``freq_pp`` (%, 4.5 / 5.0 / 5.5 MHz, extracted, project row)
     - at most 0.2
     - 0.041 / 0.075 / 0.019
     - 0.040 / 0.097 / 0.020
     - 0.031 / 0.100 / 0.023
     - 0.041 / 0.133 / none (*open*)
     - 0.045 / 0.080 / 0.030
   * - ``gear_step`` (%, 4.5 / 5.0 / 5.5 MHz, extracted, project row)
     - at most 0.5
     - 0.17 / 0.29 / 0.09
     - 0.15 / 0.25 / 0.21
     - 0.10 / 0.27 / 0.07
     - 0.08 / 0.21 / none (*open*)
     - 0.14 / 0.40 / 0.18
   * - ``short_reset`` (us, 5 MHz, extracted, project row)
     - at most 40
     - 6.2
     - 20.0
     - 9.6
     - 41.1 (*open*)
     - 6.3
   * - ``short_reset_function`` (extracted, project row)
     - locked
     - yes
     - yes
     - yes
     - yes
     - yes
   * - ``load_m2_m1``, ``load_s1_m1``, ``load_s2_m2`` (fF, extracted, project rows)
     - 20, 10, 100
     - -1.2, +1.3, +95.0
     - +2.7, +4.8, +89.3
     - +8.2, +9.4, +93.8
     - +9.7, +10.8 (*open*), +94.5
     - -10.7, -7.3, +96.5

``gear_step`` is the largest frequency error of a single cycle over the 5 us after ``lock``
rose. ``short_reset`` and ``short_reset_function`` run the tuner with the supply ramped in
10 ns and ``rst_n`` released 2 us after it reached 1.60 V (see Use). The amplitude misses at
1.98 V and 100 C with every process, not at ss alone: the tuner bench at 5 MHz, outside CI,
reads 361.6 mVpp with typical and 370.6 mVpp with fast transistors (R and C low) at that supply
and temperature, against 355.4 mVpp at ss_hot_hi, while 318.8 to 338.6 mVpp at the other four
corners.

The supply current includes the one unit that loads the slave's output, which the tuner bench
powers from the IP's supply; with that unit on a supply of its own the IP draws 0.979 mA at tt
(tuner bench at 5 MHz, outside CI). It leaves out the lock detector, which runs as co-simulated
logic. Its power from the flow is 22.0 uW at tt with both clocks at 5 MHz (about 12 uA at
1.8 V), which brings the typical supply current to 1.170 mA. The lock detector's rows, which no corner bears on,
are met: ``logic_bench`` 0 failures, ``logic_reset`` 0 unknown outputs, ``flow_violations``
0, ``flow_setup`` 44.687 ns and ``flow_hold`` 0.092 ns (worst of the slow and fast corners with
a 5 % derate). The planted faults are caught: ``cmfb_sense_inverted`` by
``cmfb_phase_margin``, ``lpf_zero_short`` by ``pll_phase_margin``, ``lock_window_short`` by
``logic_bench`` and ``unit_missing_contact`` by the unit's LVS.

Other tuner figures of the same run:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ss_hot_hi
     - ff_cold
   * - ``lock`` rising at 4.5 / 5.0 / 5.5 MHz (us)
     - 33.4 / 30.5 / 39.5
     - 47.7 / 43.3 / 39.5
     - 47.7 / 43.3 / 51.2
     - 47.7 / 68.9 / none
     - 33.4 / 30.5 / 39.5
   * - start-up peak at 4.5 / 5.0 / 5.5 MHz (mVpp)
     - 424 / 456 / 491
     - 450 / 425 / 544
     - 443 / 510 / 489
     - 556 / 509 / 515
     - 406 / 394 / 439
   * - ``vc`` preset error at release (mV)
     - 0.7
     - -4.3
     - -1.3
     - 3.2
     - 1.9
   * - slave -90 degree frequency (MHz) and DC gain
     - 4.800, 1.595
     - 4.862, 1.480
     - 4.889, 1.448
     - 4.907, 1.541
     - 4.768, 1.814
   * - ``vtn`` ripple at lock (mV peak-to-peak, and as a share of f_u)
     - 0.88, 0.38 %
     - 0.76, 0.35 %
     - 0.45, 0.10 %
     - 0.66, 0.15 %
     - 1.34, 0.89 %
   * - ``vcm`` at lock (V)
     - 1.054
     - 1.065
     - 1.104
     - 1.117
     - 1.014

The lock transient at 5 MHz at the five corners (``make tuner-corners-png``, from the runs of
the table):

.. image:: tuner_corners.png

At tt, ss_cold, ss_hot and ff_cold the frequency of every cycle is inside 0.5 % within 12.8 us
at 5 MHz and stays there. The gear change at ``lock`` leaves no step in the frequency of a cycle
that stands out of the cycle-to-cycle noise, which the bench's seed current sets near 0.1 % rms
at 5 MHz and 0.02 to 0.05 % at 4.5 and 5.5 MHz; the largest error over the 5 us after ``lock``
is 0.40 % (ff_cold, 5 MHz). The amplitude overshoots to 394 to 510 mVpp, is pulled back by the
fast path and then the PI loop, and settles from above over 20 to 30 us with no ringing. At
ss_cold the oscillation starts about 4 us later than at the other corners, and with 5.5 MHz,
and after the short reset at 5 MHz, the amplitude passes through three peaks of up to 544 mVpp
before it settles near 25 us. ss_hot with 5.5 MHz, the longest pull-in of those four corners,
starts 17 % low and is inside 0.5 % from 33.4 us. At ss_hot_hi the master leaves the preset
25 % below 5 MHz. The beat note pulls it up slowly, with a visible ripple at the beat on both
frequency and amplitude, until it pulls in near 40 us; the amplitude decays from 509 mVpp to a
flat 355 mVpp, and ``lock`` rises at 68.9 us. At 5.5 MHz there it starts 32 % low and stays 30
to 32 % low with no lock, while at 4.5 MHz it settles at 11.5 us and holds 356.1 mVpp.

The slave channel's response at the held controls of the same runs (``make slave-png``):

.. image:: slave_response.png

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
the CI of ecaacea (extracted unit, other cells from their schematics):

.. list-table::
   :header-rows: 1

   * - fF
     - bound
     - tt
     - ss_cold
     - ss_hot
     - ss_hot_hi
     - ff_cold
   * - ``m2`` less ``m1``
     - 20
     - -1.2
     - +2.7
     - +8.2
     - +9.7
     - -10.7
   * - ``s1`` less ``m1``
     - 10
     - +1.3
     - +4.8
     - +9.4
     - +10.8
     - -7.3
   * - ``s2`` less ``m2``
     - 100
     - +95.0
     - +89.3
     - +93.8
     - +94.5
     - +96.5

``s2`` carries the B inputs of both slave units where ``m2`` carries one A input. With the
2 um tails ``s2`` less ``m2`` rose from +81.0 to +95.0 fF at tt; the cause was not traced.
At ss_hot_hi ``s1`` carries 10.8 fF more than ``m1`` against the bound of 10, so
``load_s1_m1`` stands in ``signoff/pending``.

Detector mismatch
-----------------

``make det-mismatch`` runs the two detectors on their schematic bias and ``tune_qamp`` at tt
with 20 fixed mismatch seeds, 325 mVpp sine against 230 mVpp square. The detectors differ by
10.6 % sample sigma of the signal term (mean 1.4 %), which moves the locked amplitude by
5.3 % sigma against the plan's 2 %. Nearly all of it is the squarers' threshold offset
(10.3 % sigma) acting on a quiescent current 9.3 times the signal term. It stands in ``signoff/pending``.

Slave matching
--------------

The slave follows the master only as far as their units match. The main source of the slave
cutoff's spread is each unit's output common mode, for the reason given under Operation.
``make unit-cm-mc`` takes one unit on its own bias at tt with 20 fixed seeds (schematic): its
output common mode sits 23.2 mV above ``vcm`` on average and spreads by 5.17 mV sigma, against
8.76 mV with 1 um mirrors. The rest of the spread comes from the fixed-load bias, the tails
and the bias mirrors of ``tune_bias``. In CI on a clean clone of ecaacea (extracted unit) the
slave cutoff spreads by 2.78 % sample sigma over the 18 samples that gave a value, mean
-0.25 %, -5.7 to +5.3 %, against 5.65 % with 1 um mirrors. Samples 3 and 9 give no value,
because their amplitude loops relax (see Detector mismatch): ``vqn`` swings between 0.64 V and
0.29 V (sample 3) or 0.42 V (sample 9) to the end of the run, so the held controls never
settle. The phase detector's new
devices changed the order of the mismatch draws, so these are other samples than those of
earlier runs. ``slave_fc_sigma`` stands in ``signoff/pending``; the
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
seeds' offsets. These runs were made on the circuit of 445bb68 and not repeated. The PD's own
offset is 0.069 uA sample sigma in the wide gear at ss_hot and 0.086 uA at tt
(``make pd-offset-mc``, 20 seeds, schematic, on ecaacea; 0.055 and 0.069 uA before the outputs
were steered). The row stands in ``signoff/pending``; the
design-failure note on mismatch acquisition has the waveforms and the planned fix.

Lock detector
-------------

``lock_detect`` counts ``vco_clk`` in a Gray-coded 8-bit counter, passes the count into the
reference domain through two flip-flops, and compares each window of 64 reference cycles (after
a first window of 8) with 64 +-1 counts. ``lock`` rises after two good windows and falls
within two windows once ``vco_clk`` stops. Both clock domains have an asynchronous reset. The
8-bit count aliases only near five times the reference, beyond the V/I's reach (failure note
"Lock count aliasing at three times the reference").

Its testbench (``tb/lock_detect_tb.sv``, Verilator, ``make logic``) places the vco edges so that
every window holds an exact count whatever its phase, and checks counts 62 to 66 at three
phases, half counts, the first window, nine stop points of ``vco_clk`` with restarts, a reset
during operation and a sweep of 21 to 200 counts a window at 4.5, 5.0 and 5.5 MHz against a
scoreboard; it ends with 0 failures. The reset test (``tb/lock_detect_reset_tb.sv``, Icarus)
starts from unknown state and finds ``lock`` known at all 353 points that it checks. The stock
OpenROAD flow for sky130hd (``flow/``, ``make flow``) routes the block with no violation.

Model
-----

The model (``model/``, Verilator) holds one module a block: the two integrator units, each with
its f_u against ``vtn``, its excess phase against ``vtn`` and ``vqn`` and a cubic compression;
the multiplier phase detector with both gears; the loop filter; the V/I to ``vtn``; the
square-law detectors, ``tune_qamp`` with its fast path, the reset presets and the comparator;
and ``rtl/lock_detect.sv`` itself. The model bench (``scripts/model_bench.py``) runs the loop
budget's block benches at the corner, fits the model's curves to them, runs the model from the
presets to lock at 5 MHz, and runs the transistor master (``benches/model/master.sp``,
extracted unit) in the same bench for its locked ``vc``. The phase margins are those of the
model's linearised loops. The tuning sweep drives a unit's A input at ``vcm``, while in the
master each A input sits at the previous unit's output common mode, 8.6 to 30.7 mV higher
(``benches/model/unit_dc.sp``), which lowers the A pair's transconductance by 2 to 28 %; the
model carries that factor. Its locked ``vc`` then lies 0.61 to 3.47 % from the transistors'
(model above them at tt, ff_cold and ss_hot_hi, by 1.30, 3.47 and 1.31 %; CI of ecaacea). The model does not
reproduce every transient: it locks at 43.3 us at tt where the transistors do at 30.5 us, and
its locked amplitude at ss_cold is 478 mVpp against the transistors' 319, because its fast
path's trip and filter are design values, not fitted. Its long records are make targets, run
on the circuit before the phase detector's outputs were steered; the block benches that the
model is fitted to have moved by less than 1.3 % since (phase detector gain and filter
resistance, ``make loop-budget``). ``make model-spectrum`` (tt, 952 us after lock): third
harmonic -56.0 dBc, fifth -100.2 dBc. The 10 MHz sideband of the ``vtn`` ripple, with a
4.1 MHz tone of 100 mVpp on a model slave channel at ff_cold: -58.4 dBc at 5.9 MHz and
-63.8 dBc at 14.1 MHz, with the model's own ripple at 0.63 % of f_u where the slave bench now reads
0.89 %; scaled to that, about -55.4 dBc. ``make model-pullin`` (ss_hot_hi, 5.5 MHz, 300 us):
the model leaves the preset 29.8 % low and never locks, because the phase detector's offset
pulls ``vc`` down faster than the beat note pulls it in: -35.2 % at 99 us, -40.0 % at 199 us
and -45.6 % at 299 us. The transistors fail the same way there (3.81 MHz at 10 us, 3.46 MHz at
80 us), so the model reproduces the failed pull-in that the aided acquisition must cure.

Block budgets
-------------

Tuning range, frequency loop and amplitude loop from the block benches of
``make loop-budget`` on ecaacea (``benches/blocks/budget_*.sp``, schematic cells, ``vc`` at the 5 MHz
point of each corner, signoff's ngspice settings). The PD gain is the average over a clock
period from transients at two phase offsets; the loop gain multiplies it by the filter's
impedance, the V/I's AC transfer with the whole ``vtn`` bus loaded, the PD's output mirror and
the VCO gain of the range sweep. The plan's bound is in the second column.

.. list-table::
   :header-rows: 1

   * - Figure
     - plan
     - tt
     - ss_cold
     - ss_hot
     - ss_hot_hi
     - ff_cold
   * - f_u at the V/I floor (MHz)
     - 
     - 2.12
     - 1.8
     - 1.7
     - 1.59
     - 2.75
   * - f_u at the V/I ceiling (MHz)
     - 
     - 10.5
     - 8
     - 6.86
     - 8.63
     - 14.1
   * - margin above a third of 5.5 MHz (MHz)
     - > 0
     - 0.285
     - -0.0352
     - -0.129
     - -0.246
     - 0.922
   * - margin below three times 4.5 MHz (MHz)
     - > 0
     - 2.96
     - 5.5
     - 6.64
     - 4.87
     - -0.569
   * - vc at 5 MHz (V)
     - 
     - 1.03
     - 1.05
     - 1.11
     - 1.18
     - 0.952
   * - vc margin, 4.05 MHz to the usable low end (V)
     - >= 0.15
     - 0.0475
     - 0.0784
     - 0.152
     - 0.17
     - -0.0155
   * - vc margin, 6.05 MHz to the usable high end (V)
     - >= 0.15
     - 0.285
     - 0.115
     - 0.103
     - 0.273
     - 0.38
   * - VCO gain (MHz/V of vc)
     - 
     - 17.2
     - 19.1
     - 10.6
     - 9.92
     - 24
   * - Q preset lag at 5 MHz (deg)
     - 3 to 5
     - 2.36
     - 2.31
     - 1.43
     - 2.67
     - 1.79
   * - lead at vqn = 0 (deg)
     - > 0
     - 3.91
     - 3.09
     - 3.79
     - 3.53
     - 4.89
   * - PD gain, wide / narrow (uA/rad)
     - 
     - 1.72 / 0.430
     - 1.78 / 0.446
     - 1.40 / 0.350
     - 1.48 / 0.369
     - 1.98 / 0.495
   * - loop filter R, wide / narrow (kOhm)
     - 
     - 17.7 / 35.0
     - 18.7 / 36.9
     - 30.0 / 59.3
     - 23.9 / 47.2
     - 11.6 / 22.8
   * - loop filter C in all (pF)
     - 
     - 99.1
     - 100
     - 98.8
     - 99.6
     - 98.9
   * - frequency loop crossover, wide / narrow (kHz)
     - >= 500 wide
     - 506 / 254
     - 602 / 304
     - 415 / 212
     - 342 / 171
     - 545 / 272
   * - phase margin, wide / narrow (deg)
     - >= 50
     - 55.9 / 64.4
     - 51.8 / 62.5
     - 51.0 / 61.8
     - 59.4 / 66.0
     - 55.6 / 63.0
   * - outer poles at crossover, wide (deg)
     - <= 20
     - 17.2
     - 21.7
     - 22.4
     - 13.3
     - 15.1
   * - amplitude loop crossover (kHz)
     - 
     - 127
     - 249
     - 165
     - 88.5
     - 125
   * - amplitude loop phase margin (deg)
     - >= 50
     - 61.5
     - 49
     - 60.4
     - 61.8
     - 55
   * - narrow crossover over amplitude crossover
     - >= 3
     - 1.99
     - 1.22
     - 1.28
     - 1.94
     - 2.16
   * - amplitude balance of the detectors (mVpp)
     - 
     - 325
     - 323
     - 323
     - 325
     - 326

The unit's small-signal f_u at the locked ``vqn`` against ``vc`` through the V/I, with the
4.05 to 6.05 MHz range shaded and both false-lock points dashed (``make budget-png``):

.. image:: tuning_range.png

The frequency loop gain in both gears at the five corners (same run):

.. image:: loop_gain.png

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
     - 0.378
     - -0.15
     - 2.6e-5
     - 2.2
   * - ss_cold
     - 1.097
     - 5.44
     - 0.21
     - 9.0
   * - ss_hot
     - 0.463
     - 0.89
     - 0.039
     - 7.4
   * - ss_hot_hi
     - 0.248
     - -0.21
     - 2.0e-4
     - 2.4
   * - ff_cold
     - 0.373
     - -0.87
     - 0
     - 1.0

Phase detector (``make pd-harmonics``, tt, schematic, on ecaacea): conversion 1.739 uA at the
fundamental, 0.579, 0.347 and 0.248 uA at 3, 5 and 7 times (1/3, 1/5 and 1/7, so the lower
pair does not switch), 5.3e-5 uA for the 7/5 term, narrow to wide ratio 0.250, offset
-0.011 uA.

Comparator (``make comp-delay``, tt, schematic): hysteresis 13.7 mV (trip points +6.84 and
-6.90 mV), 33.5 uA, delay 6.2 ns at 5 MHz. Reset clamp (``make clamp-preset``, schematic):
``vc`` preset error 2.7, -0.2, 2.0, 5.6 and 3.4 mV at tt, ss_cold, ss_hot, ss_hot_hi and
ff_cold. Lock detector in ``d_cosim`` (``make lock-cosim``): ``lock`` rises at 30.50 us and
falls 3.52 us after the vco stops.

Every block bench runs under ``signoff sim`` with the corners and cells of
``benches/blocks/blocks.toml``, so it gets the same ngspice settings as the sign-off runs. The
mismatch targets print the sample sigma (n - 1) of 20 fixed seeds.
