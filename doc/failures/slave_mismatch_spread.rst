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
- The locked amplitude spreads from 270 to 431 mVpp, the detectors' mismatch of the note on
  detector mismatch.
- The locked ``vtn`` spreads from 1.144 to 1.173 V, about 10 mV sigma, or 4 % of frequency,
  where an AC bench of one unit with each device moved by its own one-sigma threshold offset
  gives 1.2 % sigma of f_u for the unit's own devices and 1.2 % for the shared bias. The
  master's own frequency at a given ``vtn`` therefore moves far more than a unit's
  small-signal gain.
- The samples whose ``m1`` carries the largest mean offset over the last 5 us, +14.7 and
  +13.1 mV (samples 7 and 9), are the slave's two lowest, -11.6 and -13.2 %, and the one at
  -15.1 mV (sample 12) is among the highest, +4.7 %.
- Samples 1 and 8 locked to ``vtn`` 11 and 3 mV apart in the tuner run and in a rerun of the
  slave run, whose transients differ only in the added holders. The locked state of those
  chips is not unique.

Likely cause, not yet shown by a run. The master's frequency at given controls depends on its
DC state, which mismatch sets and the loop does not hold. The Q pairs cancel the units' output
conductance at the oscillation amplitude, so the master's differential DC gain is very high
and its offset rides where the units' offsets put it, while the small-signal slave does not
share that state.

Next step. Give the master a defined DC state, a differential DC path at each unit's output
that the oscillation does not see (for example the reset shorts' devices kept weakly on through
a high resistance), and rerun the 20 samples. The row stays in ``signoff/pending``.
