Bias stuck at a low current at ss
=================================

At ss (1.7 V, -40 C) the ``function`` bench drew 10 uA in all, and the
``startup`` bench settled the bias at 0.1 mA of mirrored load current instead of
1.3 mA. The operating point showed na at 0.585 V, nb at 0.583 V and the start-up
node ns high.

Cause
  The start-up device MS3 connected nb to na. Once it was on, it held the PMOS
  mirror's gate at na, and at ss and -40 C that left the PMOS mirror with a
  V_SG near its threshold, so the core settled at about 0.3 uA. With na below
  MS2's threshold, ns stayed high and MS3 never released.

Fix
  MS3 now pulls nb to vss, which turns the PMOS mirror fully on until na reaches
  a V_GS and MS2 turns the start-up off. The core then carries 4.2 uA at ss (op
  of the bias alone) and the ``startup`` bench settles within 2.1 us at ss,
  1.5 us at tt and 1.1 us at ff after a 1 us ramp.
