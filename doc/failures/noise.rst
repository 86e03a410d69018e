Noise of 23 nV/rtHz at typical
==============================

The ``trim`` bench gives 23.1 nV/rtHz at tt, 21.3 at ss and 24.4 at ff, at
1 MHz, input-referred and without the source, against the specification's 18
(``signoff run``, schematic). This is open.

Cause
  The IF amplifier alone is 15.8 nV/rtHz (``benches/blocks/ifa_noise.sp``)
  against the budget's 11.1: its followers and output mirror still carry flicker
  noise at 1 MHz, and M3's noise is referred through R1. The ladder adds about
  16 nV/rtHz against the budget's 9.4, so the transconductors' excess-noise
  factor is well above the 3.3 of the budget.

Fix
  Not done. Longer devices and more current in the IF amplifier's follower and
  mirror, and larger loads and tails in the transconductors, all compete with
  the IM3 fix for the same 0.6 mW of spare power.
