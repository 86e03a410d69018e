IF amplifier noise attempts
===========================

The first rebuild of the IF amplifier at Rt = 10 kohm gave 14.16 nV/rtHz at
1 MHz and tt (``ifa_noise``), against 9.5. The channel's 18 nV/rtHz allows
about 10.5 for the amplifier once the ladder's 12 to 13 are taken out. The
largest parts were R1 (5.57), M4 (4.89 each), M3 (4.68 each) and M1 (4.36
each). The attempts below are in the order they were made. Unless stated, the
runs used a testbench reference of 5 uA at every corner and the figures are
from ``ifa_noise`` at tt and ``ifa_headroom`` at ss and ff.

Higher vcmi with degenerated M3 and M4
  We gave M3 and M4 equal 1 kohm source resistors (0.1 V) and raised
  ``vcmi`` to 1.20 and 1.30 V. The noise fell to 11.96 nV/rtHz, but the
  follower lost its margin: -0.010 V at ss and -0.014 V at ff with 1.20 V,
  and M1 at -0.031 V at ff with 1.30 V.

  Cause: the margins of M1 at the input crest and of M3 at the trough add up
  to roughly M3's threshold less the two V_DSAT and the swing of ``xp``.
  ``vcmi`` only moves margin from one to the other, and the source resistor
  takes about 1.2 times its drop from the sum, because its drop swings with
  M3's current. With the first sizing, the sum at ff was 0.13 V and both
  margins were already near 60 mV, so no resistor fitted.

  Fix: smaller drop (35 mV), a follower that carries more current for the
  same R1 (below), and ``vcmi`` set by the margins at ff.

Wider M1
  M1 at 640/1 um in place of 320/1.5 um cut its part from 4.36 to 3.85
  nV/rtHz each. Its lower V_GS lifts ``xp`` by about 30 mV, which M3 gains at
  the trough. M1's own margin at ff moved little (1 to -6 mV in that run, with
  M3 and M4 at 192/4 um and a 70 mV drop). Kept.

More drop on the PMOS sources
  RS2, RS7 and RS13 at 0.18 V in place of 0.12 V, with RS5 scaled to keep its
  ratio, gave 13.91 nV/rtHz against 14.16. M5 fell to 33 mV at ss.

  Cause: the output crest at 1.7 V leaves M5 no room for more drop, and a
  larger RS5 is needed to keep M5's current with the lower ``pbias``.

  Fix: none. RS2, RS5, RS7 and RS13 stay at 0.12 V.

Mirror of 2/3 with R1's peak at 0.75 of the follower bias
  With M4 at 2/3 of M3, R1 is 2/3 as large and the follower noise falls with
  it. At 0.75 peak ratio the power stays at 0.84 mW. The noise was 11.94
  nV/rtHz with M3 at 72/4 um, and 10.53 with M3 and M4 at 144/96 um and a
  60 mV drop on their source resistors. IM3 at tt was -56.4 dBc.

  Cause: at 0.75 M3's current falls to a quarter at the crest, so ``fbpo``
  drops with it and M1 has no margin at ff. No sizing of M1 (160 to 640 um),
  M3 (72 to 144 um) or the drop (0 to 60 mV) reached 50 mV for M1 at ff with
  ``vcmi`` at 1.10 V, and a higher ``vcmi`` only lowers it.

  Fix: mirror of 0.8 at a peak ratio of 0.68 (below).

Bias block in the decks
  With ``etalif_bias`` in place of the testbench reference, the reference
  current is 4.08 uA at ss and 6.36 uA at ff. A sizing that met every margin
  with the testbench reference (mirror 1:1, M1 640/1 um, 26 mV on RS3 and
  RS4, 12.79 nV/rtHz) left M3 18 mV at ff with ``vcmi`` from the bias block
  (1.10 V).

  Cause: the extra current at ff raises M3's V_DSAT and its resistor's drop.
  At ss the lower current leaves both devices more than 0.1 V, so ff alone
  sets the margins.

  Fix: ``vcmi`` at 1.16 V shares the ff margin between M1 and M3.

Kept: mirror of 0.8 with 35 mV on M3 and M4
  M4 has 8 of M3's 10 fingers, the follower carries 115 uA, R1 is 1.04 kohm,
  and RS3 and RS4 drop 35 mV. With ``vcmi`` at 1.16 V and the bias block, the
  noise is 11.49 nV/rtHz at tt (10.79 at ss, 11.73 at ff), IM3 -55.7 dBc at
  worst (ss), power 0.831 mW and the smallest follower margin 55 mV (ff).
  A 50 mV drop gave 11.07 nV/rtHz but left the ff margins 42 and 41 mV.

  Open: 9.5 nV/rtHz is not reached. R1 and the two followers alone give
  7.1 nV/rtHz, and the rest comes from current sources whose voltage is
  bounded by the follower at ff, the pbias line at ss and the output crest at
  1.7 V. The output stack also misses 50 mV at 1.7 V and 85 C (37 mV at ss,
  0 at ff), as it did before this work.
