CI over its time limit
======================

``make test`` on a clean clone of commit d47dbe1 took 128 minutes on 8 cores, and the CI run of
the next landing was stopped at its 7200 s limit while ``signoff run signoff/brotune.toml`` was
still simulating. Of the 127 minutes that the brotune configuration took, the twelve tuner runs
took 45 to 50 minutes each when eight shared the cores, and the 24 slave runs 14 to 26 minutes.

Cause. Three things multiplied.

- XSPICE cuts ngspice's truncation-error tolerance ``trtol`` from 7 to 1 for the whole circuit
  whenever a code model is present, and the lock detector's bridges are code models. The tuner
  at tt took 0.4 ns median steps after lock.
- Magic extracts every finger of the unit's devices as a device of its own, 90 MOS devices in
  place of the schematic's 28, and the five units in the transient then held 450 of its 750 MOS
  devices. Loading the devices takes three quarters of the run time.
- Every tuner run lasted 85 us (100 us at 4.5 MHz), while ``lock`` rises at 30.5 to 51.2 us, and
  the slave bench ran a second ngspice process for its AC with a second parse of the kit.

Fix.

- The tuner and slave decks set ``xtrtol=7``, so that the analog parts keep ngspice's default
  tolerance; the bridges only count edges. A 12 us start-up at tt takes 26030 Newton
  iterations in place of 47382, and ``vc``, ``vtn`` and ``vqn`` at its end move by less than
  1 mV.
- ``make layout`` extracts the unit itself, flat and with capacitance only as before, and folds
  the fingers of each device into one device with ``nf`` fingers
  (``scripts/merge_fingers.py``). The wiring capacitance is unchanged (663.06 fF in both
  netlists). ``signoff/brotune.toml`` names this netlist as the unit's extraction; signoff
  matches it against the schematic.
- The tuner stops 16 us after ``lock`` rises, which covers the 10 us span of ``freq_pp`` that
  starts 5 us after the rise, and the slave bench does its AC in the same ngspice run (see the
  note on the slave cutoff spread under mismatch).

Result at tt with 5 MHz, one run at a time (``signoff sim``): the tuner run takes 8 minutes in
place of about 30, with settle 7.15 us, amplitude 333.5 mVpp and ``vc`` 1.0564 V against 7.15
us, 332.4 mVpp and 1.0564 V before, and the slave run 4.5 minutes in place of 20.

The first clean-clone CI of the folded extraction failed ``cmfb_phase_margin`` at 0 degrees at
every corner. Magic had named the unit's internal nets by position, so the ``unit_cmfb``
bench's hold capacitor on ``cmy`` landed on a new node and the common-mode loop was never
closed. The layout script now labels every internal net with its schematic name. In that run
the brotune configuration's ``spec`` group took 1453 s (tuner runs 6 to 7.5 minutes each and slave
runs about 5 minutes each, eight at a time), against 127 minutes before.

The next clean-clone CIs, of 9563adf and 53f43b9, ended in ``SIGNOFF OPEN`` with only pending
rows failing, and ``make test`` took 1652 and 1731 s.
