IM3 of -32 dBc at typical
=========================

The ``im3`` bench gives -31.3 dBc at tt, -25.9 dBc at ss and -35.0 dBc at ff
against the specification's -40 dBc (``signoff run``, schematic, output tones of
0.148 V at tt). This is open.

Cause
  Each tail carries 1.4 times its cell's own two-tone peak, as ETALIF architecture
  (Budgets) sized them for a square-law pair. On the kit's transistors a single cell at the
  node-5 level (0.155 V per tone) gives -41 dBc (``benches/blocks/gm_im3.sp``),
  not the budget's estimate, because the device on the low side of the pair runs
  at a sixth of its bias at the peak, where its 1/gm is large against the
  degeneration. Nine such cells add to about -31 dBc at the output.

What the block deck shows
  Changing the ratio of pair gm to Gm from 4.5 to 8 moves the cell's IM3 by
  less than 1 dB. The tail is the lever: at the node-5 level, 1.5 times the
  tail gives -51.8 dBc and 2 times gives -59.9 dBc.

Fix
  Not done. Half again as much tail current costs about 1.2 mW, which the
  4 mW budget (3.41 mW now) cannot carry with the IF amplifier as it stands,
  and lower swing or a larger Rt costs noise, which is also over its limit.
  The next step is a joint budget of tail current, Rt and the IF amplifier's
  current against IM3 and noise.
