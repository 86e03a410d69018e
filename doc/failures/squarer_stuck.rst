Squarer stuck after the -G change
=================================

After the -G tail was raised, the oscillation settled at 0.25 V but ``osc``
stayed low and the count was 0.

Cause
  The size table of ``xschem/gen/testosc.py`` used one key, ``ng_tail_w``, for
  both the -G tail (M2) and the mirror that biases the squarer's PMOS load
  (M10). Raising it made the load source 6 uA against the comparator's 5 uA
  tail, so ``compare`` swung only between 1.56 V and 1.80 V and never crossed
  the inverter's threshold.

Fix
  M10 has its own key, ``pb_sink_w``, back at 2.5 uA (half the comparator
  tail). The next ``testmode`` run at tt counted 202.
