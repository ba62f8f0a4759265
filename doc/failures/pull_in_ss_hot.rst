Slow pull-in at ss and 100 C with 5.5 MHz
=========================================

With the B pair at 4/3 of A and the MIM trim on ``m2``, the tuner at ss_hot with 5.5 MHz
settled into 0.5 % only at 63.4 us, and ``lock`` had not risen when the 85 us run ended, so
``lock_4m5_5m5`` and ``freq_pp`` gave no value there (``signoff run signoff/brotune.toml`` on
a clean clone, and ``signoff sim signoff/brotune.toml tuner --corner ss_hot --at fref=5.5e6``,
extracted unit, other cells from their schematics). The circuit before those changes settled
there in 20.5 us.

Cause. The master starts from ``vc`` = ``vc_mid``. Short runs of the tuner to 9 us at 5 MHz
(``--at tstop=9e-6``) put the start 0.6 % below 5 MHz at tt, about 1 % above at ff_cold, 5 %
below at ss_cold and 8 % below at ss_hot, against 3.5 % below at ss_hot before the changes. At
5.5 MHz the slow corner therefore started 16 to 18 % low, beyond the wide gear's lock-in range
of about 8 %, and the beat note's small average current took 55 us to pull it in. The whole
frequency error of the start lies in the slow corners, while ff_cold at 4.5 MHz started only
12 % high.

Fix. The V/I's reference device is 2.5 times its ``vc`` device instead of 3 times (M2 20 um
instead of 24 um). A DC sweep of ``tune_bias`` and ``tune_vi`` at ``vc`` = ``vc_mid`` raises the
preset ``vtn`` by 8.2 mV at tt, 11.0 mV at ss_hot, 7.5 mV at ss_cold and 7.1 mV at ff_cold, about
3 % of frequency at every corner. That balances the two longest pull-ins, ss_hot to 5.5 MHz
and ff_cold to 4.5 MHz.

Result (``make mismatch-acquisition``, nominal runs): ss_hot with 5.5 MHz settles in 26.3 us
and locks at 51.2 us; ff_cold with 4.5 MHz settles in 9.7 us and locks at 33.4 us. The
acquisitions with mismatch at ss_hot do not all lock; see the note on mismatch acquisition.
