Slave cutoff spread under mismatch
==================================

``slave_fc_sigma`` read 5.89 % over its 20 samples in CI on a clean clone of d47dbe1 (extracted
unit), against 1 %, with samples from -11.6 to +13.2 %.

Bench fault found first. The slave bench ran its AC as a second ngspice process, with its own
seed, on a channel biased from its own copy of ``tune_bias``. The channel therefore drew
mismatch apart from the master it was tuned by, and the shared parts of the chip (the bias
reference, ``vcm``, ``vtap``) counted twice, where on chip the master's loop takes out what
they share with the slave. The bench now does its AC in the lock run itself. Once the controls
have settled, ``vc`` and ``qint`` are held at their averages through 1 mOhm (1e15 Ohm during
the transient), reset is asserted for the operating point, so that the shorts give the master
one DC state, and every other node, ``vtn``, ``vqn``, ``vcm`` and ``vtap`` included, finds its
own bias. At tt the held ``vtn`` and ``vqn`` come within 0.013 and 0.001 mV of their averages
in the transient, and the cutoff error reads -0.99 % against -1.08 % from the separate run
(``signoff sim signoff/brotune.toml slave --corner tt --samples 0``).

Without reset at the operating point, two of the 20 samples stalled in the operating point for
more than 20 minutes; with it, both finished in the usual 5 minutes.

Result. ``signoff sim signoff/brotune.toml slave --corner tt --samples 20`` gives 19 values
from -13.2 to +6.5 %, sigma 5.7 %, mean -0.85 %: the fault was not the cause of the spread.
Sample 2 gives no value, because its controls still move by 1.7 mV over three five-period
averages 60 blocks after ``lock``. The tuner bench with the same 20 seeds
(``signoff sim signoff/brotune.toml tuner --corner tt --at fref=5e6 --samples 20``) shows the
same chips:

- Sample 2 does not settle. Its detectors' mismatch puts the amplitude that the loop seeks
  above the trip level of ``tune_qamp``'s fast path. The amplitude climbs to about 435 mVpp,
  the fast path pulls ``vqn`` to 0 for about 1 us, the amplitude falls to 230 to 290 mVpp and
  climbs again, every 8 to 10 us from 10 us to the end of the run, and the frequency follows
  by +-1 %. The lock detector's 64 +-1 window accepts it, so ``lock`` rises at 30.5 us.
- The locked amplitude spreads from 270 to 431 mVpp, the detectors' mismatch of the pending
  row ``detector_mismatch``.
- The locked ``vtn`` spreads from 1.144 to 1.173 V, about 10 mV sigma, or 4 % of frequency,
  where a one-off AC sweep of one unit on its schematic bias, with each device moved in turn by
  its own one-sigma threshold offset (not kept in the project), gives 1.2 % sigma of f_u for
  the unit's own devices and its bias mirror and 1.2 % for the shared bias reference. The
  master's own frequency at a given ``vtn`` therefore moves far more than a unit's
  small-signal gain.
- The samples whose ``m1`` carries the largest mean offset over the last 5 us, +14.7 and
  +13.1 mV (samples 7 and 9), are the slave's two lowest, -11.6 and -13.2 %, and the one at
  -15.1 mV (sample 12) is among the highest, +4.7 %.
- Samples 1 and 8 locked to ``vtn`` 11 and 3 mV apart in the tuner run and in a rerun of the
  slave run, whose transients differ only in the added holders. In the clean-clone CI runs of
  e8681f2, 9563adf and 53f43b9 the same two samples read +5.2 and -7.5 %, against -5.9 and +4.6 % in reruns
  of their ``signoff sim`` decks, and no difference between the two set-ups was traced. The
  locked state of those chips is not unique. The CI runs repeat exactly: all three gave the same
  20 results, 5.65 % sigma over 19 values.

Diagnosis runs. These add ideal elements to copies of the tuner deck of samples 1, 7 and 9 and
are not part of the design (tuner at tt, 5 MHz, extracted unit):

- A 1 H inductor across ``m1`` and across ``m2`` carries almost no current within the run, yet
  the mean offset of ``m1`` changes sign in all three samples, and the locked ``vtn`` follows
  it: sample 7 from +14.7 to -10.0 mV and 1.1444 to 1.1642 V, sample 1 from -6.7 to +13.4 mV
  and 1.1657 to 1.1548 V, sample 9 from +13.1 to -11.1 mV and 1.1489 to 1.1739 V. The offset is therefore a state that the start-up
  picks, not a fixed result of the draws, and the master's frequency at given controls moves
  by about 4 % between the two states.
- Turning the mismatch off in the units alone, or in the detectors alone (a local
  ``MC_MM_SWITCH=0`` in the subcircuit), moves sample 7's ``vtn`` by +28.6 and +20.2 mV, and the
  two moves do not add, as expected of a state that the start-up picks.
- Keeping the mismatch of sample 7 in the other blocks and in only one group of the units'
  devices (the others' draws scaled to nothing through the kit's ``mult``), CI netlist: with
  none of the units' devices the mean of ``m1`` is 0.06 mV and ``vtn`` 1.1730 V; with the Q
  pairs and their tails alone 0.17 mV and 1.1731 V; with the input pairs, degeneration and
  tails alone 10.4 mV and 1.1715 V; with the loads and the common-mode loop alone 3.3 mV and
  1.1662 V. With all of them the tuner run gave 14.7 mV and 1.1444 V. The Q pairs' own offset
  does not pick the state, and the groups' effects do not add.
- A 500 kOhm resistor across ``m1`` and across ``m2``, a differential DC path for the offset,
  leaves the offsets of samples 7, 1 and 9 at +14.0, -2.6 and -12.0 mV and ``vtn`` at 1.1599,
  1.1505 and 1.1695 V (nominal 1.1609 V), so the spread stays. At 150 kOhm the Q range is used up and the
  nominal master does not start.

Cause, as far as measured. With mismatch the master oscillates in one of two states whose
waveforms differ in their mean (about +-14 mV on 330 mVpp), and whose frequencies at given
``vtn`` and ``vqn`` differ by about 4 %. A DC path does not remove them, so the asymmetry lies
in the waveform rather than in a DC offset of the outputs. The small-signal slave does not
share either state, so the master's choice goes straight into the slave's cutoff.

Next step. The input pairs and their tails set the offset and the loads move the frequency
most, so the next attempt is to find how an input offset of the units changes the master's
waveform and frequency at its amplitude (a describing-function bench of one unit with a DC
input offset), and then to make the unit's large-signal transconductance insensitive to it.
The row stays in ``signoff/pending``.
