Mismatch acquisitions at ss and 100 C with 5.5 MHz
==================================================

``make mismatch-acquisition`` runs the tuner from reset with three fixed mismatch seeds, and
the nominal run, at ss_hot with 5.5 MHz and at ff_cold with 4.5 MHz (extracted unit, other
cells from their schematics, after the V/I preset change of the note on the slow pull-in):

.. list-table::
   :header-rows: 1

   * - run
     - ``vc`` at release (V)
     - settle (us)
     - ``lock`` rises (us)
     - amplitude (mVpp)
   * - ss_hot 5.5 MHz, nominal
     - 1.103
     - 26.3
     - 51.2
     - 326.5
   * - ss_hot 5.5 MHz, seed 1
     - 1.087
     - 49.4
     - 74.5
     - 318.1
   * - ss_hot 5.5 MHz, seed 2
     - 1.082
     - none: 17 to 21 % low to the end at 85 us
     - none
     - 290.6
   * - ss_hot 5.5 MHz, seed 3
     - 1.092
     - none: 17 to 18 % low to the end at 85 us
     - none
     - 344.5
   * - ff_cold 4.5 MHz, nominal
     - 1.016
     - 9.7
     - 33.4
     - 338.2
   * - ff_cold 4.5 MHz, seed 1
     - 1.002
     - 7.5
     - 33.4
     - 325.4
   * - ff_cold 4.5 MHz, seed 2
     - 0.998
     - 9.9
     - 33.4
     - 288.1
   * - ff_cold 4.5 MHz, seed 3
     - 1.006
     - 7.7
     - 33.4
     - 355.6

What the waveforms show. At ff_cold every run is inside the lock-in range from release and
settles within 10 us. At ss_hot the master starts 16 to 18 % below 5.5 MHz; the mismatch of
the clamp and the V/I lowers the preset ``vc`` by 11 to 21 mV against the nominal run, a further
2 to 4 % at that corner's 10.6 MHz/V. In seeds 2 and 3 ``vc`` swings with the beat note around
a mean that does not rise for 80 us, and in seed 2 the frequency drifts from 17 % to 21 % low
while the amplitude falls from 411 to 291 mVpp, so the master's frequency at a held ``vtn``
also follows the amplitude. The amplitudes outside 308.75 to 341.25 mVpp are the detectors'
mismatch (make det-mismatch: 6.4 % sigma of locked amplitude).

Cause. At 0.9 to 1.1 MHz of offset the beat note's average current into the filter is small:
as a phase-domain estimate, the square of the PD gain times the proportional path's VCO gain
over twice the offset, about 0.3 uA at ss_hot with the loop-budget figures of that corner. The
PD's own offset is 0.052 uA sigma in the wide gear there (``make pd-offset-mc PD_MC_LIB=ss
PD_MC_TEMP=100 PD_MC_VDD=1.6``), so its three sigma stays below that estimate; the two failed
seeds show that other mismatch, the lower preset and the amplitude's pull on the frequency,
adds enough to stop the pull-in.

Not fixed yet. The wide gear's pull-in range cannot grow by the factor needed within the
frequency loop's margin budget. The fix the plan leaves room for is aided acquisition: while
``lock`` is low, the lock detector's count of ``vco_clk`` over the reference window is
already known, and a fixed current into ``vc`` while the count is outside 64 +- 4 would bring
the master inside the lock-in range from any preset. It stands in ``signoff/pending`` as
``mismatch_acquisition``.
