Slave cutoff spread under mismatch
==================================

``slave_fc_sigma`` read 5.65 % over 19 of its 20 samples (-13.2 to +6.5 %) in CI on clean clones
of 9563adf, 53f43b9 and 6d8aaa7 (extracted unit), against 1 %. The same slave decks, run again
with the unit's schematic netlist in place of its extraction and with the settings that signoff
gives ngspice, read 6.40 % over 19 samples, mean -1.45 %, and -1.12 % at tt without mismatch.
These schematic runs are copies of the CI run's slave decks and are not part of the project.
Each attempt below was judged on such a run, so that the three compare on one footing.

Bench fault found first. The slave bench once ran its AC as a second ngspice process with its
own seed and its own ``tune_bias``, so the channel drew mismatch apart from the master that
tuned it. The bench now does its AC in the lock run itself, with ``vc`` and ``qint`` held at
their averages and reset asserted for the operating point. At tt the held ``vtn`` and ``vqn``
come within 0.013 and 0.001 mV of their averages in the transient. The spread stayed.

A wrong lead, withdrawn. An earlier version of this note reported that the master locks in one
of two states under mismatch, because a 1 H inductor across ``m1`` and ``m2`` flipped the mean
of ``m1`` and moved the locked ``vtn`` by about 20 mV. Those diagnosis runs used ngspice without
the settings that signoff gives it (``ngbehavior=hsa`` among them, which changes how the kit's
multi-finger devices are binned). The tuner deck of sample 7 gives ``vtn`` 1.1646 V in that
plain run and 1.1444 V in signoff's setting, which is CI's value; in signoff's setting the
inductor leaves it at 1.1440 V. The two states were the two settings. The group runs and the
500 kOhm run of that version were plain runs too, and are replaced by the runs below.

Where the spread comes from. Tuner deck of sample 7 at tt with 5 MHz, in signoff's setting,
with the mismatch of one cell at a time turned off by a local ``MC_MM_SWITCH=0``: the locked
``vtn`` is 1.1626 V without mismatch and 1.1444 V with all of it; 1.1567 V without the units'
mismatch, 1.1504 V without that of ``tune_bias``, and 1.1446 V without that of the detectors
and ``tune_qamp``. The units and the bias currents that feed them carry it all.

Cause. A unit's gm depends on the common mode at its inputs, which is the output common mode of
the unit before it. The degeneration device's overdrive is ``vtn`` less its source voltage, and
the sources follow the inputs. On the extracted unit at tt (one-off AC bench, not kept), a
10 mV rise of the input common mode lowers f_u by 3.75 %, and a 10 mV rise of ``vtn`` raises it
by 3.6 %. Each unit's output common mode sits 23.6 mV above ``vcm`` on average and spreads by
8.76 mV sigma (``make unit-cm-mc``, 20 seeds, schematic of the earlier sizes), so the next
unit's gm spreads by about 3 %. A one-off run that moves each device's threshold by its own
sigma names the sources: ``NP`` 6.5 mV, ``PB`` 3.2 mV, each B tail 1.9 mV, each A tail 1.65 mV,
each fixed load 1.15 mV, each CMFB tail 1.0 mV, each sense device 0.73 mV and ``PY`` 0.83 mV,
8.5 mV in all. The common-mode loop corrects a current error with only about 72 uS, so the
0.46 uA that a one-sigma ``NP`` puts into the fixed loads moves the outputs by 6.5 mV. The
units' input offsets matter little by comparison: 10 mV at one master unit's input moves the
locked ``vtn`` by 2.5 mV.

Attempts.

1. A high-gain common-mode loop (five-transistor sense into a high-impedance ``cmy`` with a lead
   network) brought the unit's output common mode to 1.6 mV sigma and the schematic runs to
   2.11 % sigma over 18 samples, but lowered the nominal cutoff to -2.72 % at tt.
2. The same loop with every nfet mirror of the unit 2 um long gave 1.69 % sigma, but -5.45 % at
   ff_cold against the 3 % of ``slave_fc``, no lock within 100 us at ss_cold, and a start-up
   that waits for the loop to slew. Both are described in the failure note on the high-gain
   common-mode loop, and neither was kept.
3. The single-stage loop of the drawn unit, with every nfet mirror of the unit (``MB0``, the A
   and B tails, ``NP`` and the CMFB tails) 2 um long at the same W/L, 4x the area. The output
   common mode spreads by 5.17 mV sigma (``make unit-cm-mc``), and the schematic runs give
   3.81 % sigma over 19 samples (mean -0.96 %), with the nominal cutoff at -0.51, +2.60, +1.49
   and +0.40 % at tt, ss_cold, ss_hot and ff_cold. Sample 2 still gives no value, because its
   amplitude loop relaxes (pending row ``detector_mismatch``). This version is kept. In CI on
   a clean clone of 445bb68 (extracted unit) it reads 3.24 % sigma over 19 samples, -6.2 to
   +5.4 %. In CI on a clean clone of c60963b, the same circuit, sample 4 stalled in the held
   operating point until the bench's 30 minutes ran out, and the other 18 gave 3.15 %. A seed's sample differs between the extracted and the schematic runs (sample 7 reads
   -4.79 % against +5.61 %), so only the spreads compare.

Result. The row stays in ``signoff/pending`` after three recorded attempts, with the best figure
of the kept design. What is left is the fixed-load bias chain (``NP`` 3.4 mV and ``PB`` 3.2 mV of
the 5.6 mV that the one-off run gives for attempt 3), the tails and the bias mirrors of
``tune_bias``. The next step is a common-mode loop with both high gain and enough slew, together
with an account of the master's large-signal error that attempt 2 exposed at ff_cold.
