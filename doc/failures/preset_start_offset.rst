Slow pull-in at ff and -20 C and at ss and -20 C
===============================================

With both loops stable, the tuner settled at 5 MHz in 22.7 us at tt but in 44.9 us at ss and
-20 C and 52.7 us at ff and -20 C, against 40 us (own tuner runs, extracted unit, other cells
schematic). The clamp presets ``vc`` to ``vc_mid``, and the V/I's two pair devices were equal, so
the preset sat 0.07 to 0.12 V above the 5 MHz point of every corner: the master started at
6.2 MHz at tt and 7.0 MHz at ff and -20 C, and the pull-in time grows with the square of that
offset.

Fix. The reference device of the V/I pair is three times the ``vc`` device. A DC sweep of the
V/I against the 5 MHz ``vtn`` of each corner puts the preset 0.02 V below the 5 MHz point at tt,
0.06 V below at ff and -20 C and within 0.015 V at the ss corners. The same tuner bench now
settles in 8.6 to 13.2 us at 5 MHz and 10.1 to 34.3 us at 4.5 and 5.5 MHz at the four corners
(``signoff run``).
