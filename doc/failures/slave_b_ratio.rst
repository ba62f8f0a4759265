Slave cutoff set by the B ratio
===============================

With the plain Q pair back in the unit (see the note on the linear Q element), the slave's
-90 degree frequency stays 1 to 4 % below the reference, because the Q pair is stronger at
small signal than at the master's amplitude. The slave bench's AC deck with an ideal
conductance across ``out`` showed that 8 uS less B transconductance puts the cutoff within
-0.2 to +1.4 % of 5 MHz at the four corners, with Q 0.73 to 0.74. The higher Q makes up for
the low f0 near the -3 dB point, and the small-signal excess of the Q pair acts on both in
the same way at every corner, so the spread stays small.

Fix. The B pair, its degeneration and its tails are 4/3 of A instead of 17/12 (20.8, 5.12 and
17.34 um). The master's B inputs sit at ``vcm``, so the master only sees the smaller drains.
The loads bench then showed ``m2`` 46 fF a side lighter than ``m1``, whose detector, comparator
and phase detector take 105, 31 and 19 fF. The trim on ``m2`` went from 110 fF to 156 fF of
MIM, and the 50 fF on ``s1`` became MIM as well.

Result (``signoff sim signoff/brotune.toml slave --corner C --samples 0``, extracted unit,
other cells from their schematics):

.. list-table::
   :header-rows: 1

   * - corner
     - fc (MHz)
     - error (%)
     - -90 degree (MHz)
     - Q
     - dc gain
   * - tt
     - 5.020
     - +0.39
     - 4.943
     - 0.719
     - 1.576
   * - ss_cold
     - 5.102
     - +2.04
     - 4.969
     - 0.727
     - 1.456
   * - ss_hot
     - 5.110
     - +2.21
     - 5.016
     - 0.721
     - 1.437
   * - ff_cold
     - 5.055
     - +1.10
     - 4.937
     - 0.725
     - 1.793

slave_fc and slave_q are met at the four corners. Q is 1.7 to 2.9 % above 0.707, outside the
1.5 % of the plan, and the large-signal error of the unit is still 3 to 4 uS of output
conductance. The linear Q element remains the way to remove it once the amplitude loop is
reworked for it.
