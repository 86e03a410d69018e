IM3 above -40 dBc at the fast corner
====================================

The specification allows -40 dBc of IM3 with two 50 mV tones at 1.9 and
2.1 MHz, at every corner. Three attempts are on record. The second meets
the row at tt and ss and in the cold and hot-supply rows at tt and ss, and
still misses it at ff. The third moved vcm and did not close the gap.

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

Attempt 3: vcm moved down for the loads
  The bias block now takes vcm from a bandgap, so vcm no longer follows the
  resistor corner and can be placed freely (bias block note). We swept vcm at
  ff with vcmi held at 1.16 V. The sweep ran on a prototype netlist of the
  same bias block with RCA and RCB changed, in scratch copies of the project,
  with ``signoff sim signoff/etalif.toml im3 --corner ff`` (extracted L2
  core, the other cells from their schematics). Those netlists are not kept.

  ==============  =========  ============  ======================
  vcm at ff (V)   ff (dBc)   ff, -40 C     ff, 1.7 V and 85 C
  ==============  =========  ============  ======================
  1.10            -39.1      -41.3         -38.2
  1.14            -39.2      -41.5         -38.0
  1.155           -39.3      -41.5         -37.8
  1.17            -39.3      -41.6         -37.5
  1.20            -39.4      -41.7         -36.5
  1.23            -39.4      -41.7         -34.7
  ==============  =========  ============  ======================

  A lower vcm helps only at 1.7 V and 85 C, where the loads on X4 and node 3
  are short of room, and it saturates near -38 dBc. At 1.9 V the loads have
  some 0.2 V more and IM3 does not move. The tails set the floor for vcm.
  ``gm_headroom`` at ff and 1.7 V on the prototype gave the least tail and
  load margins (nodes 12 % above their peaks) of 40 and 85 mV at 1.17 V and
  60 and 62 mV at 1.20 V. The drawn bias block at 1.19 V kept 51 mV in the
  tails at ff and 1.7 V and at ss with low passives, but 45 mV at the locked
  ff corner (``gm_headroom --corner ff``), so vcm went back to 1.20 V.

  With vcm at 1.20 V the channel gives, from ``signoff sim
  signoff/etalif.toml im3 --corner C`` (C is tt, ss and ff) on the
  schematic netlists with the extracted L2 core:

  ================================  =========
  condition                         IM3 (dBc)
  ================================  =========
  tt                                -43.0
  ss                                -45.0
  ff                                -39.4
  tt at -40 C                       -43.1
  ff at -40 C                       -41.7
  ss at 1.7 V and 85 C              -44.8
  ff at 1.7 V and 85 C              -36.7
  ================================  =========

  The same runs give -40.2 dBc at tt, 1.7 V and 85 C, which no row asks
  for. Against the sign-off run on d847b65 (-39.3 dBc at ff and -36.1 dBc at
  ff, 1.7 V and 85 C) IM3 moves by 0.1 and 0.6 dB. It still misses by 0.6 dB
  at ff and by 3.3 dB at ff, 1.7 V and 85 C.

  The common mode cannot close the gap, because the tails and the loads of
  the cells on X4 and node 3 are both within 15 mV of their 50 mV aim at ff,
  1.7 V and 85 C. The remaining step is a larger k on those cells, which
  changes the transconductor and its drawn L2 core.

