Amplitude loop margin at ff and -20 C and at ss and -20 C
========================================================

The loop budget's first run gave the amplitude loop 38 degrees of phase margin at ff and -20 C
and 22 degrees at ss and -20 C (``make loop-budget``, schematic). The Q integrator was eight
nfet gate capacitors on ``qint`` near 0.6 V: at -20 C with ff thresholds that is close to
depletion, and the integrator held about 58 pF instead of 104, which put the zero near 140 kHz.
The proportional resistor was an nfet gated from ``vdd`` with its channel near ``vtap``; at ss
and -20 C it had about 0.15 V of overdrive and 90 kOhm, so the loop crossed at 470 kHz.

Fix. As in the loop filter, the resistor now sits under the integrator with its source on
``vss``, and the integrator is eleven pfets in accumulation, about 100 pF from 0.3 V up. The
error node is now the integrator's top plate. A switch holds the bottom plate on ``vss`` in
reset, and the clamp's Q follower has four times its tail, 80 uA, to preset 100 pF.

Budget after the fix: 49.0 to 61.3 degrees at the four corners (``make loop-budget``, schematic).
The crossover is still only 1.25 to 2.2 times below the narrow gear's, short of the plan's
factor of three, and 49.0 degrees at ss and -20 C is just short of 50; both stand in
``signoff/pending``.
