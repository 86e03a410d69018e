Noise above 18 nV/rtHz in the first cut
=======================================

The specification allows 18 nV/rtHz at 1 MHz, input-referred and without the
source, at every corner. Two attempts are on record, and the second meets it.

Attempt 1: the first cut
  The ``trim`` bench gave 23.1 nV/rtHz at tt, 21.3 at ss and 24.4 at ff
  (``signoff run``, schematic). The IF amplifier alone was 15.8 nV/rtHz
  (followers and output mirror partly in flicker noise, M3's noise referred
  through R1 with a x2 mirror), and the ladder about 16.9 nV/rtHz, which put
  the transconductors' excess-noise factor near 10: tails in moderate
  inversion, bare PMOS loads and pairs with 74 % flicker noise.

Attempt 2: cells rebuilt for dynamic range
  Rt = 10 kOhm. The transconductor's tails became one common tail per slice,
  so their noise is common mode, and its loads carry res_high_po
  degeneration (eps 3.64 at tt, ``benches/blocks/gm_noise.sp``). The IF
  amplifier has a 0.8 mirror, a wider follower and degenerated sources
  (11.5 nV/rtHz alone, ``benches/blocks/ifa_noise.sp``, with its own attempts
  in ``doc/failures/ifa_noise.rst``). The ``trim`` bench of the sign-off run
  on a clean clone gives 16.80 nV/rtHz at tt, 15.79 at ss and 17.37 at ff,
  and 16.80 to 17.01 in the five mismatch samples, so the row is met. The
  stretch row of 12 nV/rtHz is not.

What is left
  The margin at ff is 0.6 nV/rtHz. The IF amplifier is 2 nV/rtHz over its own
  budget of 9.5 (its headroom caps the degeneration of M3 and M4), and the
  load resistors and degeneration of the ladder are now its largest parts.
