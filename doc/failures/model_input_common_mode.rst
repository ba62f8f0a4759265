Model's locked vc and the units' input common mode
==================================================

The first model bench fitted each unit's f_u to the tuning sweep and read the model's locked
``vc`` 2.2 % below the transistors' at tt, 4.5 % below at ff_cold and 2.7 % below at
ss_hot_hi, against the 5 % of ``model_vc`` (CI on a clean clone of 3a7c911, where the row was
met at every corner with ff_cold at 4.46 %).

Cause. The tuning sweep drives the unit's A input at ``vcm``. In the master each A input sits
at the previous unit's output common mode, which a second unit with free outputs puts 21.6 mV
above ``vcm`` at tt, 30.7 mV at ff_cold and 28.7 mV at ss_hot_hi (``benches/model/unit_dc.sp``),
and the degeneration's overdrive follows it, so the A pair's transconductance there is 10.5,
27.7 and 7.8 % lower than the sweep says (the same sensitivity as design review E3).

Fix. The unit's DC bench sweeps the A input a second time at that common mode, and the model
scales each unit's transconductance by the ratio of the two slopes. With it the model's ``vc``
lies 1.28, 3.45 and 1.27 % above the transistors' at tt, ff_cold and ss_hot_hi, and 0.62 and
0.88 % from them at ss_cold and ss_hot (``signoff sim signoff/brotune.toml model`` at each
corner). The loop budget's ``vc_5m0_v`` and f_u figures still carry the offset.
