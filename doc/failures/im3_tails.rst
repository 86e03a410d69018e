IM3 above -40 dBc at the fast corner and at 1.7 V and 85 C
==========================================================

The specification allows -40 dBc of IM3 with two 50 mV tones at 1.9 and
2.1 MHz, at every corner, with the code chosen at 27 C and 1.8 V and held.
Four attempts are on record. The second met the row at tt and ss and in the
cold and hot-supply rows at tt and ss, and still missed it at ff. The third
moved vcm and did not close the gap. The IF amplifier's output mirror, which
follows the trim in half steps since the noise work, then met it at ff
(1.8 V, 85 C). The fourth mended typical at 1.7 V and 85 C, which the longer
load resistors of the noise work had pushed past the limit, by shorter
loads. The row still misses at ff with 1.7 V and 85 C (-38.56 dBc).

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

Attempt 4: shorter loads, for typical at 1.7 V and 85 C
  The noise work gave each cell the longest load resistor that the crest of
  its node allows at ff, 1.7 V and 85 C (224 to 370 um against 192 um). No
  IM3 row named tt at 1.7 V and 85 C, and there the channel fell from
  -40.20 dBc on commit fd461b9 to -39.57 dBc on commit 82afee6, at code 7
  (``signoff sim signoff/etalif.toml im3 --corner tt --at temp=85 --at
  vdd=1.7`` on each). The row ``im3_hot_low_supply_tt`` now asks for it.

  The runs that found the cause used scratch copies of the project with the
  L2 core's schematic and the extraction's wiring capacitance lumped on C1,
  C3 and C_X (-39.81 dBc there at the same corner, against -39.57 on the
  extraction), and the ``im3`` bench at tt, 1.7 V and 85 C:

  - The loads, their replica and the slice pull-ups of every cell on a
    supply 0.1 V above vdd gave -41.42 dBc, the whole cells there -41.49 and
    the IF amplifier there -39.98. The loads' room sets the loss.
  - The same 0.1 V on one group of cells at a time gained 0.48 dB on the
    cells that drive X4, 0.41 on those that drive X2, 0.34 on node 3's, 0.28
    on node 5's and 0.12 on node 1's, which add up to the whole.
  - Every load resistor back at 192 um gained 0.67 dB (schematic core at
    code 5); L4's and the termination's alone gave -40.14 dBc. Shorter
    resistors cost the noise rows at 85 C, which keep only 0.17 to 0.23
    nV/rtHz.
  - The load devices' size, relative to the L = 2 um loads of 1.095 wtail
    per unit (IM3, and noise from the ``trim`` bench at the same corner):

    ==============  ===============  ==========  ==============
    L (um)          width            IM3 (dBc)   noise (nV/rtHz)
    ==============  ===============  ==========  ==============
    2               1 (as drawn)     -39.81      17.73
    2               0.75, 1.5, 2     -39.75,
                                     -39.83,
                                     -39.69
    3               1.5              -38.32
    1.5             0.6              -40.42      17.78
    1.5             0.75             -40.51      17.81
    1.5             1                -40.49      17.84
    1.25            0.625            -40.83      17.87
    1               0.5              -40.78      18.01
    1               0.75, 1          -41.23,     17.98, 17.98
                                     -41.17
    ==============  ===============  ==========  ==============

  At the same W/L a shorter load gains, while its V_DS - V_DSAT at the
  operating point stays within 3 mV (read at L = 1 and 3) and a single
  load's DC output curve is no flatter. A wider load at L = 2 gains nothing.
  We did not isolate the mechanism. The loads' own noise grows as L
  shrinks, so L = 1 costs 0.25 nV/rtHz.

  Fix: the loads are L = 1.5 um at 0.82 wtail per unit, the same W/L, and the
  replica diode follows them at L = 1.5 um in two fingers of 5.74 um. A
  first replica in four fingers of 2.87 um left the output common mode 40 mV
  low at tt (``gm_cmfb``). With it the channel gave -41.10 dBc, 0.83 dB of
  which came from that error, and the stability bench found node 3's joint
  loop not negative at 1 kHz. The cells' own capacitance fell, so C5 and
  L4's C_X follow the prototype again, and ``make calibrate`` gave rho 0.848
  and a slice exponent of 1.108 for the trim procedure (count 109 at tt).

  The ``.ci/run`` on a clean clone of commit 887a9dc gives:

  ================================  =========  =========
  condition                         IM3 (dBc)  before
  ================================  =========  =========
  tt                                -43.02     -42.81
  ss                                -41.78     -41.5
  ff                                -40.97     -40.86
  tt at -40 C                       -42.99     -42.87
  ff at -40 C                       -43.56     -43.48
  tt at 1.7 V and 85 C              -40.27     -39.57
  ss at 1.7 V and 85 C              -42.74     -42.00
  ff at 1.7 V and 85 C              -38.56     -37.9
  ================================  =========  =========

  The "before" column is the ``.ci/run`` of 6e94d66 and, for tt at 1.7 V and
  85 C, the run on 82afee6 above. The noise at 1.7 V and 85 C rose to 17.84,
  17.77 and 17.92 nV/rtHz at tt, ss and ff (from 17.77, 17.71 and 17.83), and
  the passband gain at tt fell from 9.58 to 9.52 dB. Typical at 1.7 V and
  85 C holds by 0.27 dB.
