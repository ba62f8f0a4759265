Slave cutoff low at the master's controls
=========================================

With the master locked at every corner, the slave's -3 dB point is 5.9 to 9.5 % below 5 MHz
(``signoff run``, extracted unit): its -90 degree frequency is 1.6 to 4.2 % low and its Q
0.669 to 0.680. This note records what was measured; the row is not yet mended.

- Kickback. Driving the comparator's inputs, or the phase detector's lower pair, from copies of
  ``m1`` through ideal buffers (with their gate capacitance left on ``m1``) moves the locked
  ``vtn`` by 0.2 mV and ``vqn`` by 0.3 mV (tuner at tt), so neither puts energy into ``m1``
  worth counting.
- Describing function of one unit at the locked controls (tt, extracted unit, outputs held
  at ``vcm``): the A transconductance is 71.2 uS at small signal and 73.2 uS at 325 mVpp, 2.8 %
  higher; the B transconductance 102.2 and 105.0 uS. The master is tuned at full amplitude,
  so the small-signal slave runs about 2.8 % below it, most of the low f0. The plan allows
  0.5 %.
- Output admittance at the locked ``vqn``: -3.3 uS at small signal and -0.1 uS at 325 mVpp,
  the cross-coupled Q pair compressing at full swing. With these admittances a linear model
  of the biquad gives Q = 0.72 and a DC gain of 1.53 (1.55 simulated), so the slave's low Q
  (0.67) is not explained by the units alone and is still open.

The low Q was later traced to the Q pair, whose negative conductance is 3 to 4 uS stronger
at small signal than at the master's amplitude (see the notes on the linear Q element and on
the B ratio, which hold the next two attempts).
