IF amplifier follower at ff with high passives
==============================================

The bandgap common-mode reference holds vcmi at 1.151 to 1.162 V at every
corner and at both crossings of the passives (``bias_levels``). With it, the
IF amplifier's follower device M1 keeps only 7 mV above V_DSAT at ff with
high passives, 1.9 V and 85 C (condition F of the crossed corners note),
against the 50 mV target. The bias block cannot mend this alone.

Figures
  Each row is ``python3 -m etalif.blocks benches/blocks/ifa_headroom.sp``
  with the options of the condition. The earlier rows ran on the bias block
  whose vcmi followed the V/R current (crossed corners note, Results).

  ===================================  ==============  ======  ======
  condition and reference              vcmi (V)        M1 (V)  M3 (V)
  ===================================  ==============  ======  ======
  C (ff, 1.7 V, 85 C), V/R levels      1.167           0.045   0.065
  C, bandgap                           1.156           0.054   0.056
  F (ff, high passives), V/R levels    1.064 to 1.091  0.073   0.049
  F, bandgap                           1.151 to 1.156  0.007   0.126
  ===================================  ==============  ======  ======

Cause
  The sum of the M1 and M3 margins is 0.110 V at C and 0.133 V at F, and
  vcmi only moves margin between the two, by about 0.9 mV per millivolt
  (IF amplifier note, Headroom). At C both keep 50 mV only for vcmi within
  about 1.150 to 1.160 V. At F the unit current is a third lower, M1's
  source sits higher for the same gate and M1 needs vcmi below about
  1.105 V. The earlier vcmi fell with the V/R current and met M1 at F, but
  it overshot and left M3 at 49 mV there and M1 at 45 mV at C.

Outcome
  No single vcmi inside the 1.10 to 1.25 V window meets both conditions. A
  vcmi that follows the unit current by just the right amount would have to
  sit within 5 mV of 1.10 V at F, which mismatch alone would undo. The margin
  has to come from the IF amplifier's follower, for example a smaller drop on
  RS3 or a follower input bias of its own. We keep vcmi at 1.155 V, which
  meets the locked corners and C, and leave F to the IF amplifier.
