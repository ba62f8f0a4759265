High-gain common-mode loop
==========================

The unit's single-stage common-mode loop leaves its output common mode 8.76 mV sigma off
``vcm`` (failure note on the slave cutoff spread under mismatch), because it corrects a current
error with only the sense pairs' 72 uS. Two versions of the unit were tried with a loop of high
DC gain, and neither was kept.

Design tried. ``PY`` became a mirror of the out-side diode ``PX``, so that ``cmy`` is the
high-impedance output of a five-transistor sense, and the common-mode loads ``PC1`` and
``PC2`` (8/2 um, about 5 uA) hang on it while the fixed loads (57.28/2 um) take the rest. The
sense devices were 10.4/2 um at 1 uA each in weak inversion, the sense tails 2 uA each. A lead
network from ``cmy`` to ``vdd`` (an nfet of 1/5 um with its gate on ``vdd`` in series with
6 pF of pfet gate) put a zero under the crossover. The second version also made every nfet
mirror of the unit 2 um long and ``PX`` and ``PY`` 4/2 um in two fingers.

Results, second version.

- Unit alone (``signoff sim signoff/tune_unit.toml unit_cmfb``, extracted): common-mode DC gain
  71 dB against 37 dB, phase margin 57.3 degrees at tt and 59.9 at ff_cold. The output common
  mode spread by 1.6 mV sigma in a one-off sensitivity run on the schematic.
- Slave decks of the CI run with the schematic unit (20 samples at tt): 1.69 % sigma over 19
  samples, mean -2.31 %, against 6.40 % for the drawn sizes. The first version gave 2.11 % over
  18 samples, mean -2.38 %, and -2.72 % at tt without mismatch. Sample 13 stalled in the
  operating point in both and was stopped, after 60 minutes in the first version and 15 in the
  second; in the first, sample 10 did not settle.
- Nominal cutoff at the locked controls: -2.40 % at tt, -0.36 % at ss_hot and -5.45 % at
  ff_cold, against 3 % for ``slave_fc``. At ss_cold ``lock`` did not rise within 100 us.
- Tuner at tt with 5 MHz (``signoff sim signoff/brotune.toml tuner --corner tt``, extracted):
  settle 9.55 us against 7.15, ``lock`` at 43.3 us against 30.5 (the first window refused),
  and ``freq_pp`` 0.176 % against 0.156 % (CI of 53f43b9).

Cause.

- Slew. The sense tails' 2 uA charge the 6 pF lead capacitor at 0.33 V/us. While reset holds the
  outputs together, the loops of the two master units run out of range and push each other:
  at 2.75 us the common mode of ``m1`` is 478 mV above ``vcm`` and that of ``m2`` 268 mV below
  it. After release the common mode of ``m1`` swings to 182 mV below ``vcm``, the detector on
  ``m1`` reads the swing as amplitude, and the fast path of ``tune_qamp`` holds ``vqn`` near 0
  for about 1 us, so the oscillator starts 2 us late. A lead network that slews fast enough
  needs more sense current, and the same zero then needs a proportionally larger capacitor as
  long as the sense pairs stay in weak inversion.
- Nominal cutoff. With a single-stage loop the master's outputs sit about 2.6 mV higher at
  325 mVpp than the slave's at small signal (25.4 mV above ``vcm`` in the tuner at tt without
  mismatch, against 22.8 mV in a DC bench of the same extracted unit), which lowers the
  master's gm by about 1 % and lifts the slave's cutoff by as much. The high-gain loop holds both at ``vcm`` and so removes that
  share, and what remains is a large-signal error of the master that is largest at ff_cold.
  Its cause was not traced.

Fix. None within this attempt. The drawn unit keeps its single-stage loop, with longer mirrors
(attempt 3 in the note on the slave cutoff spread).
