Extraction order and the held operating point
=============================================

Two builds of one layout gave extracted unit netlists that differed even when sorted line by
line, because Magic numbers the extracted capacitors in a different order on every run. Each
clone therefore simulated its own netlist. The figures moved in their last digits (ff_cold's
settle time read 7.9 us in one clone and 8.15 us in another), and in some clones one slave
sample's held operating point stalled until the bench's 30 minute limit ran out, which doubled
the CI time.

Cause. The set of capacitors was the same in every build (same node pairs, same values); only
their numbering and order moved. The held operating point ran ngspice's default sequence, in
which the adaptive source stepping can shrink its step without end.

Fix.

- ``scripts/merge_fingers.py`` sorts the capacitors by their two nodes and numbers them again
  in that order. ``make layout-repeat`` builds the layout a second time into
  ``build/layout_again`` and compares the two extracted netlists byte for byte. It runs in CI.
- The slave bench's held operating point keeps Newton and ngspice's dynamic gmin stepping, and
  replaces the adaptive source stepping with a ladder of twenty source steps (``itl1=200``,
  ``itl6=100``). A sample that still does not converge ends with ngspice's error.

A first try replaced both stepping methods with fixed ladders of ten steps and added ngspice's
transient operating point (2 us, 1 ns steps) as the last resort. Every sample of
``signoff sim signoff/brotune.toml slave --corner tt`` then failed both ladders, and the
transient operating point, which starts from zero, returned ``vtn`` near 0 V (an unpowered
circuit) in place of the locked 1.168 V. It was dropped. With the kept sequence the same
20 samples at tt found every held operating point by dynamic gmin stepping, the held ``vtn``
came within 0.011 mV of its transient average at the nominal run, and each sample's ngspice
run took 73 to 80 s.

This fix is not complete. In the clean-clone CI of 0559aea, on the same netlist and deck,
slave samples 17 and 19 stalled in the held operating point for over 29 minutes, although
they converged in the CI of 3a7c911. The dynamic gmin stepping that the sequence keeps is not
bounded, and the runs are not repeatable in the held operating point, for a reason not yet
found.
