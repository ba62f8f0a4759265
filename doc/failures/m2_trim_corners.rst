MIM trim on m2 against MOS loads on m1
======================================

The master's ``m1`` carries the amplitude detector's, the comparator's and the phase
detector's gates, 105, 31 and 19 fF a side at tt. ``m2`` was balanced by 156 fF of MIM. The
``loads`` bench (``signoff run signoff/brotune.toml``, extracted unit, other cells from their
schematics) found ``m2`` 0.8 fF above ``m1`` at tt but 32.1 fF below it at ff_cold and up to
28.5 fF above it at the ss corners, against the bound of 20 fF. The MIM follows its own
corner, while the detector's gates follow the transistors' threshold and oxide: the trim
matched one corner only.

Fix. ``m2`` carries the same twins as ``s1``: a dummy detector as drawn, with its outputs on
``vdd``, and 50 fF of MIM for the comparator's and phase detector's gates. The dummy also
gives ``m2`` the detector's 1.5 uS of input loss, which the master's Q pairs then make up; so
that the slave sees the same Q current without that loss on ``s2``, ``s2`` carries a dummy
detector too, and each slave node now carries its master twin's loads.

Result (``signoff sim signoff/brotune.toml loads --corner C``, extracted unit, other cells from
their schematics), fF per side:

.. list-table::
   :header-rows: 1

   * - corner
     - ``m2`` less ``m1`` (bound 20)
     - ``s1`` less ``m1`` (bound 10)
     - ``s2`` less ``m2`` (bound 100)
   * - tt
     - -1.2
     - +1.3
     - +80.9
   * - ss_cold
     - +2.7
     - +4.8
     - +74.9
   * - ss_hot
     - +8.1
     - +9.4
     - +77.8
   * - ff_cold
     - -10.7
     - -7.3
     - +84.0

``s2`` is heavier than ``m2`` by the channel's output load, which the slave's Q takes up
as the square root of the ratio ``s2``/``s1``. The slave bench
(``signoff sim signoff/brotune.toml slave --corner C --samples 0``) with these loads, before
the V/I preset change of the note on the slow pull-in at ss_hot, put the cutoff at -1.06 % at
tt and +1.30 % at ss_hot, Q 0.731 and 0.734.
