Unit out of gm at ss and 100 C
==============================

One unit loaded by another, with ``vqn`` at 0.55 V, reached a small-signal f_u of 5.5 MHz at
``vtn`` = 1.3 V and 9.1 MHz at 1.9 V at ss, 100 C and 1.60 V, while the master needs about
6.6 MHz of unit f_u for 6.05 MHz with its in-circuit loads (AC sweep of the unit at the four
corners, schematic). Both pairs, their tails, the fixed loads, the common-mode loads and the
CMFB were widened by 1.3 at the same current density, so every mirror ratio and ``vqn`` keep
their values and the unit draws 195 uA instead of 150 uA.

A first try scaled the degeneration too. That moved the whole f(``vtn``) curve to lower
``vtn``, where the degeneration has little overdrive and the master at 325 mVpp ran up to 45 %
slower than the unit's small-signal f_u (tuner at tt, schematic: 1.8 MHz at ``vtn`` 0.96 V).
The degeneration is back at its first size, and 5 MHz sits at ``vtn`` of about 1.13 V at tt
(master at a forced ``vtn``, 25 us transient, schematic).
