Frequency step at the gear change
=================================

When ``lock`` rose, the frequency of the next one to three cycles of ``m1`` left the 0.5 % band:
-1.04 % at tt, -1.89 % at ss_cold and -0.78 % at ff_cold with 5 MHz, where ``lock`` rises at
30.5 and 43.3 us, so that ``settle_5m0`` read 44.2 us at ss_cold once the frequency was read
over each cycle (tuner bench, extracted unit, ``signoff sim`` on the circuit of 2bc86b9). The
8-cycle reading that the tuner bench used before averaged the step to under 0.5 %.

Cause. The narrow gear connected six more mirror units to each line of the phase detector by
switching their cascode gates, ``vcs``, from ``vss`` to the cascode bias ``vcn``. The 1.6 pF of
those gates took its charge from ``vcn``, a diode fed with 1.25 uA, so ``vcn`` and every
cascode of the detector collapsed for about 1 us. The line nodes rose by 0.3 V for 0.3 us,
the outputs' currents no longer matched, and ``vc`` fell by about 20 mV at ss_cold.

Attempts, each on the tuner bench at the corners named (extracted unit, ``signoff sim``):

1. The narrow cascodes' gates charged from a bias diode of their own. ``vcn`` held, but the
   six units then turned on within 0.1 us once their gates passed threshold, the line nodes
   fell at once, and the pfet output, one mirror behind the nfet output, followed late. The
   step was 1.39 % at tt and 2.30 % at ff_cold.
2. Current steering. Every output device keeps its current in both gears, and three quarters
   of the nfet and pfet outputs are steered by switches from ``vc`` to ``vdd`` or ``vss``, so
   no bias or line node moves. The filter's switched resistor keeps its gate on ``vdd`` and is
   cut at its source by a small switch, because gating it put about 12 fC on ``rc1``. The step
   fell to 0.56 % at tt and 0.60 % at ff_cold. What remained came from the ripple on ``vc``:
   the gear changes on a clock edge, where the phase detector's 10 MHz ripple peaks, and the
   filter holds that ripple's state, so an abrupt change of current and resistance leaves a
   decaying error of about 1 mV. Delaying the resistor switch by about 0.15 us brought tt to
   0.29 %. Splitting the outputs into pieces with 2.4 um fingers against 12 um diode fingers
   had also given the detector 0.42 uA of offset and 15 % less gain (``pd_offset`` and a
   clocked gain bench); the diodes and the pfet mirror's input now use the same 2.4 um
   fingers, which brought the offset back to 0.01 uA and the gain to within 1 % of the old
   detector's. While it lasted, that offset pushed ``vc`` up, and the master at ss_hot_hi
   pulled in from 26 % low at every reference. With the offset gone, ff_cold at 4.5 MHz read 0.57 %.
3. The steered three quarters are three slices, switched about 0.3 us apart at tt (0.2 us at
   ff_cold, 0.5 us at ss_hot) by weak inverters with MOS capacitors. Each slice moves a
   different cycle by a third of the old amount. With the filter's resistor switch opening
   about 0.5 us after ``lock`` it fell into the same cycle as the third slice at ff_cold
   (-0.44 % there, with the bench's seed drawn every 13 ns to lower its noise); it now opens
   about 1 us after ``lock`` at tt and 0.7 us at ff_cold, a cycle or more after the last
   slice.

Fix. The third attempt. In the CI of ecaacea ``gear_step`` reads 0.07 to 0.40 % at every corner
and reference where ``lock`` rises, and ``settle_5m0`` 6.6 to 12.8 us at the four corners where
it was met before. At 4.5 and 5.5 MHz, where the bench's seed current leaves 0.02 to 0.05 % rms
on the frequency of a cycle, the gear change moves no cycle by more than 0.21 %. At 5 MHz the
same seed, drawn every 10 ns, leaves about 0.1 % rms with peaks near 0.4 %, and that noise sets
the largest figures (0.40 % at ff_cold). The steered outputs and their 2.4 um fingers raise the
detector's offset sigma in the wide gear from 0.069 to 0.086 uA at tt and from 0.055 to
0.069 uA at ss_hot (``make pd-offset-mc``, 20 seeds).
