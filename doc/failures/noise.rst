Noise above 18 nV/rtHz
======================

The specification allows 18 nV/rtHz at 1 MHz, input-referred and without the
source, at every corner. Three attempts are on record. The second met the
three corners of the limits file, and the third meets the crossings at 85 C
and both ends of the supply as well.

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

Attempt 3: the hot crossings
  The trim bench ran .noise only at the three corners of the limits file, where
  ss is cold and shows its lowest figure, so the hot crossings of tt and ss
  were never simulated. The rows ``noise_hot_low_supply`` and
  ``noise_hot_high_supply`` (tt, ss and ff at 85 C, 1.7 V and 1.9 V, code held
  from 27 C) first ran on the second attempt's circuit and gave 18.69 and 18.57
  nV/rtHz at tt and 19.89 and 19.79 at ss (``signoff sim signoff/etalif.toml
  trim --corner tt,ss --samples 0 --at temp=85 --at vdd=1.7,1.9``).

  Two causes added up. Every thermal source grows as the square root of the
  absolute temperature, about 9 % in density from 27 to 85 C. At ss the high
  passives lower the IF amplifier's Gm, while the trim sets the ladder's load
  termination and R2 does not follow, so the trimmed gain fell to 8.5 to
  8.7 dB and the ladder's noise counted about 1 dB more at the input. The IF
  amplifier was 46 % of the noise power and each of the nine ladder cells
  about 6 %, two thirds of it in the load and its resistor.

  Fixes, in the order they were made:

  - The IF amplifier's follower sources M2 got their own gate line, so their
    source resistors drop 0.36 V in place of 0.12 V (about 3 % of the noise
    power at tt and 85 C).
  - The amplifier's output mirror follows half of each trim step, so the
    trimmed gain stays between 9.4 and 9.7 dB. Alone, in a noise deck with the
    code held, this lowered ss by 0.9 nV/rtHz and raised ff by 0.9 at 85 C and
    1.7 V, and it lowered the fast corner's swings, which brought IM3 at ff
    from -39.4 to -40.9 dBc. Its slice gates had to be 4 um wide, because
    1 um gates left the slices without signal at ss and -40 C.
  - Each ladder cell's load resistor takes the length that the crest of the
    node it drives allows at ff, 1.7 V and 85 C, instead of the X4 crest for
    all (``doc/gm_cell.rst``). Alone, on the old amplifier, this cost 0.9 dB
    of IM3 at ff, 1.7 V and 85 C. With the trimmed mirror that IM3 is still
    1.2 dB better than before either change.

  A level shift in the amplifier's mirror line with M1 in its own p-well, to
  let M3 and M4 carry more degeneration, gained another 0.1 to 0.2 nV/rtHz
  but took the amplifier's own IM3 at tt from -57.3 to -48.6 dBc, so it was
  not kept (``doc/ifa.rst``).

  The ``.ci/run`` on a clean clone of commit 7848e3a gives 15.91, 14.04 and
  17.57 nV/rtHz at tt, ss and ff, and at 85 C 17.77, 17.71 and 17.83 at 1.7 V
  and 17.60, 17.58 and 17.57 at 1.9 V, so both new rows are met. The
  trimmed gain is 9.37 to 9.67 dB over these nine runs. Five mismatch
  samples at tt, 85 C and 1.7 V gave 17.59 to 17.91 nV/rtHz (``signoff sim
  signoff/etalif.toml trim --corner tt --samples 5 --at temp=85 --at vdd=1.7``
  on the circuit of commit 9cb56eb with 1 um slice gates).

What is left
  The margin at 85 C is 0.17 to 0.43 nV/rtHz, and one mismatch sample at tt,
  85 C and 1.7 V came within 0.09 of the limit. The IF amplifier is still
  about 45 % of the noise power. R1 and the followers can only come down with
  more current, and M3 and M4 with more degeneration, which the follower's
  headroom at ff does not allow. The ladder's load drops are set by the
  headroom at each node's crest, and the degeneration (eps near 1.05) is the
  price of a resistor-defined Gm. The power is 3.98 mW against 4 mW, so no
  current is left to spend.
