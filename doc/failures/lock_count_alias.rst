Lock count aliasing at three times the reference
================================================

The lock detector's self-checking bench swept the ratio of the two clocks from 21 to 200
counts a window at 4.5, 5.0 and 5.5 MHz. At 191, 192 and 193 counts, about three times the
reference, the detector raised ``lock`` at the 138th reference edge after release, as it does
for a master on frequency.

Cause. The vco count was 7 bits wide and wrapped at 128, so a window of 191 to 193 counts read
as 63 to 65. A master at three times the reference is within reach: the V/I's ceiling leaves
it at up to 14.07 MHz at ff_cold (``make loop-budget``), above three times 4.5 MHz, and a
clipped ``m1`` could hold it on the reference's third harmonic. The lock flag, which also
selects the narrow gear, would then report such a false lock as lock.

Fix. The count is 8 bits wide, so it aliases only from 319 counts a window, about five times
the reference, beyond what the V/I can reach. Nothing changes at ratios inside the range; the
counter, its synchroniser and the last count each gain one flip-flop. The bench passes all
its cases, and ``make lock-cosim`` still reads ``lock`` at 30.50 us.
