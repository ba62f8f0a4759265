Linear Q element and the amplitude loop
=======================================

The slave's low cutoff comes mostly from the unit's Q element. The cross-coupled Q pair runs
in weak inversion and compresses at the master's amplitude: at the locked ``vqn`` one unit's
output conductance is -3.3 uS at small signal and -0.1 uS at 325 mVpp at tt, and -3.0 to
-4.3 uS against -1.0 to +0.9 uS over the four corners (describing-function bench on the
schematic unit, outputs driven at 5 MHz, A and B inputs at ``vcm``). The master is undamped at
full amplitude, so the small-signal slave is left with about 3 uS of extra negative
conductance a node. Two further measurements place it:

- Node admittances of the slave at tt, taken by AC from current sensors in series with U3's
  and U4's outputs and three excitations (signal input, current into ``s1``, current into
  ``out``): U3's A transconductance 71.5 uS, B 103.5 uS, ``s1`` node -1.8 uS net, ``out``
  node 99.6 uS, node capacitances within 1 % of each other.
- The slave bench's AC deck with a resistor across ``s1`` and across ``out`` that cancels the
  small-signal excess at each corner: the -90 degree frequency moves from 4.79 to 4.92 MHz up
  to 4.96 to 5.06 MHz at every corner, and with the B transconductance 8.5 uS lower as well
  the cutoff lands within -0.4 to +1.6 % of 5 MHz.

Attempt. The Q pair was given one tail per side and a long narrow degeneration between its
sources, gated from ``vtn`` (0.42 by 13.44 um). In weak inversion that device expands with
swing as the pair compresses, and the two cancel: at the locked ``vqn`` the conductance at
325 mVpp stays within 0.4 uS of the small-signal one at the four corners (same bench). The
tails are 13 um by 1 um each so that the phase null sits near the plain pair's ``vqn``, and
the B pair went to 21/16 of A. The unit was redrawn and passed DRC, LVS and its row. Results
(extracted unit, ``signoff sim``, one run per corner at 5 MHz):

- slave_fc +0.28 % at tt and -0.65 % at ff_cold, Q 0.714 and 0.709.
- The amplitude loop no longer settles at ss_cold or ss_hot. The envelope runs up to 1.5 Vpp,
  the fast path trips, the oscillation dies back to a few mV, and the cycle repeats every 10
  to 15 us to the end of the run. Neither lock nor the slave's controls are reached there.

Cause. The plain pair limited its own amplitude, because its conductance falls with swing,
and the amplitude loop only trimmed what was left. The linear element keeps its full negative
conductance at any amplitude, so above the null the envelope grows without bound until the
fast path acts. The degeneration's resistance also falls as the tail current rises and pulls
the sources down, which makes the phase steeper with ``vqn``. At the Q preset the lag grew
from 1.5 to 2.3 degrees to 3.9 to 8.5 degrees, and the loop's small-signal budget fell to 42
and 45 degrees at ss_hot and ss_cold (``make loop-budget``, schematic).

Fix still needed for this route. A lower amplitude-loop gain (0.65 times gives 50 degrees or
more at all four corners in the same budget), a preset 3 to 5 degrees past the null, and an
integrator that does not wind up while the fast path holds ``vqn`` low. These change
``tune_qamp`` and ``tune_vi``, and were not made here. The unit went back to the plain Q pair,
and the next attempt sets the cutoff with the B ratio instead (see the note on the B ratio).
