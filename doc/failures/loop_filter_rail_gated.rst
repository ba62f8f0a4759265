Frequency loop without margin: rail-gated filter resistor, slow PD mirror
=========================================================================

The loop budget's first run (``make loop-budget``, block benches, schematic) showed no phase
margin in the wide gear at any corner: -32 degrees at tt, -39 at ss and 100 C, +25 at ff and
-20 C and -84 at ss and -20 C, with crossovers of 0.75 to 1.7 MHz. This is the limit cycle that
the tuner's waveforms showed. Three causes, each seen in the budget:

- The filter resistor was a transmission gate in series with C1, gated from the rails with its
  channel at ``vc`` near 1 V. There the nfet has a few hundred millivolts of overdrive at most
  and the pfet, body on ``vdd``, is near its threshold, so the wide-gear resistor was 6.6 kOhm
  at ff and -20 C and 68 kOhm at ss and 100 C. The zero wandered from 37 to 381 kHz.
- The VCO gain after the new V/I is 11 to 23 MHz/V, twice the first circuit's, and the phase
  detector still delivered 4.3 uA/rad, so the loop crossed far above the plan.
- The phase detector's output mirror used 24/8 units, and the line node carried nine of them
  in the wide gear, about 15 pF: a pole near 1.1 MHz, 25 degrees at 600 kHz.

Fix. The resistor now sits under C1, from C1's bottom plate to ``vss``: an nfet with its source
on ``vss`` and its gate on ``vdd``, whose overdrive is the supply less a threshold at every
corner. Its resistance rises where the supply and mobility fall, where the phase detector and
the VCO are slow, so it partly cancels their spread. C1 is ten pfets in accumulation (gate on
``vc``, n-well on the bottom plate), which hold 9.5 pF each from 0.3 V to 1.3 V; a switch holds
the bottom plate on ``vss`` in reset, so the clamp's preset is stored across C1. The phase
detector's mirror units are 12/4 and its output copies 0.4 of the line in the wide gear and
0.1 in the narrow one. C2 is 2 pF.

Budget after the fix (``make loop-budget``, schematic): wide-gear resistor 11.4 to 29.6 kOhm,
crossover 412 kHz (ss, 100 C) to 602 kHz (ss, -20 C), phase margin 50.9 to 55.7 degrees in
the wide gear and 61.5 to 64.1 in the narrow one; see the datasheet's budget table. Every one
of the twelve tuner runs of ``signoff run`` now locks, with a frequency peak-to-peak of 0.016
to 0.175 % after lock (extracted unit, other cells schematic).
