IM3 above -40 dBc at the fast corner
====================================

The specification allows -40 dBc of IM3 with two 50 mV tones at 1.9 and
2.1 MHz, at every corner. Two attempts are on record. The second meets the
row at tt and ss and in the cold and hot-supply rows at tt and ss, and still
misses it at ff.

Attempt 1: the first cut
  Each tail carried 1.4 times its cell's own two-tone peak at Rt = 7 kOhm. The
  ``im3`` bench gave -31.3 dBc at tt, -25.9 at ss and -35.0 at ff, and -24.9
  and -24.4 dBc at -40 C on tt and ff (``signoff run``, schematic). A single
  cell at the node-5 level gave -41 dBc because the device on the low side of
  the pair ran at a sixth of its bias at the peak, and the nine cells added
  about 10 dB. The constant-gm bias lowered the ratio further when cold.

Attempt 2: cells rebuilt for dynamic range
  Rt = 10 kOhm, tails at k = 2.3 times each cell's own peak, common tails,
  degenerated loads, a tail law of half V/R and half constant-gm current, and
  an IF amplifier at -58 dBc on its own. One cell gives -55.0 dBc at the
  node-5 level at tt and -51.3 dBc at ff, 1.7 V and 85 C
  (``benches/blocks/gm_im3.sp``). The channel gives, from the ``im3`` bench of
  the sign-off run on a clean clone:

  ================================  =========
  condition                         IM3 (dBc)
  ================================  =========
  tt                                -43.0
  ss                                -44.2
  ff                                -38.1
  tt at -40 C                       -43.0
  ff at -40 C                       -40.5
  ss at 1.7 V and 85 C              -43.9
  ff at 1.7 V and 85 C              -35.3
  ================================  =========

Cause
  The nine cells add about 12 dB at the output, against 10 dB in the first
  cut, so -55 dBc a cell only just covers the typical corner. At ff the
  trimmed gain and the swings are about 12 % higher and the unit current is
  highest, so the loads on X4 and node 3 run with the least headroom (53 mV at
  the X4 peak at ff, 1.7 V and 85 C in ``gm_headroom``) and the largest
  peak-to-tail ratio (0.44 at ff against 0.43 at tt, simulated).

Next
  A third attempt should raise k on the cells that sense X4, X2 and node 3,
  which set most of the output's IM3, and give the loads on those nodes more
  room by moving vcm down, within the 4 mW that now has 35 uW to spare at tt.
