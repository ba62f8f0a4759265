V/I range, floor and ceiling
============================

The first V/I's ``vtn`` diode stack reached only 1.26 to 1.27 V at its full 19 uA at every
corner, so ss at 100 C topped out at 5.9 MHz, and its output fell to zero current below
``vc`` = 0.6 V, where the master stops (V/I and unit AC sweep against ``vc``, four corners,
schematic). A fixed current span also moved the whole range with the corner spread of about 2.

The output is now a floor of 1.5 uA plus the steered part of an 18 uA pair, and ``vtn`` is
built the way the units see it: a follower at the A pair's density sets the pairs' source
level, a triode nfet gated from ``vdd`` adds the tuning current times its resistance, and a
diode of the degeneration's length adds its threshold. The triode's resistance falls where
``vdd`` and mobility are high, which is where the units are fast, so the ends of the range
move less than the corner spread. The output mirror is 32/1 for headroom. At ``vc`` of 0.3 V
and 1.6 V, ``vtn`` spans 0.99 to 1.36 V at tt, 1.04 to 1.44 V at ss and 100 C, 0.95 to 1.28 V
at ff and -20 C, and 0.99 to 1.22 V at ss and -20 C (DC sweep of the V/I, schematic).

A first version of this V/I put the master at 6.4 MHz at the preset at ss and 100 C, because
the master's large-signal frequency was estimated from the unit's small-signal f_u with a
fixed factor of 0.86. The master runs 0.55 to 0.8 times the unit's f_u depending on ``vtn``,
so the range is now set against the master's own frequency at a forced ``vtn``.
