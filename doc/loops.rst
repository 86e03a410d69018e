Loop stability in the closed channel
====================================

Loops
-----

Every transconductor closes its own common-mode loop outside the cell, by
tying its amplifier output ``cmo`` to its load-gate line ``lg`` (``lg1a``,
``lg1b``, ``lg2a`` and ``lg2b`` for each gyrator's cells, ``lgt`` for the load
termination). The L2 cells sit in the drawn core ``etalif_gyr2``, which
brings both nets of each cell out as ports, so their loops close in the
ladder. The L4 cells close theirs in the gyrator. The IF amplifier closes its
differential buffer loop (``ifafbp``, ``ifafbn``) and its common-mode loop
(``ifacm``) in the channel netlist. All of these loops share one bias block,
so one ``vbn`` line and one ``vcm`` line, and five ladder nodes carry two
common-mode loops each:

=========  ==========================================
node       loops on the node
=========  ==========================================
node 1     IF amplifier common mode, L2 gm2a
X2         L2 gm1a, L2 gm1b
node 3     L2 gm2b, L4 gm2a
X4         L4 gm1a, L4 gm1b
node 5     L4 gm2b, load termination
=========  ==========================================

A node held by the other closed loop shows no crossover of its own, so we
judge the two loops of a shared node together. The buffer loop is judged on
its own.

The bias block closes two more loops through the channel's ties: its V/R
loop, from the OTA output ``go`` to the PMOS gate line ``gi`` (``biasg``), and
its common-mode reference loop, from ``gbo`` to ``gbi`` (``biasgb``). Each is
judged on its own.

Testbench
---------

The ``stability`` testbench breaks each loop where it closes in the whole
channel, at code 7 in normal mode, with the channel's one bias block and the
source, load and pins of the channel fixture. The product netlists are not
changed. At run time the testbench reads the channel, ladder and gyrator
netlists and the fixture, and writes a copy of them into its run folder. In
the copy the amplifier side of each closing net is renamed ``NET_return``, a
voltage source runs from ``NET`` to ``NET_return`` and a current source feeds
``NET``, both at dc 0 and ac 0. L2's four loops are broken on the core's ports
in the ladder, so the core itself is never copied and its breaks work the same
on its schematic and on its extracted layout. The L4 gyrator becomes a
renamed subcircuit, so each of its breaks sits in exactly one place. Every
substitution must match exactly once, otherwise the run fails, so a change to
the product netlists cannot leave a loop closed without notice. The leaf cells
are the sign-off's netlists.

With every source at ac 0 the copy is the closed channel. One deck runs the
operating point, prints the load-current split, and then runs one ac sweep
(1 kHz to 1 GHz, 30 points a decade) per injection, changing only the acmag
of the injected source with ``alter``. The fixture's tone source is set to ac
0 first. The bias block's reference current is read after the operating point
and after every sweep and must lie between 3.5 and 6.5 uA, because the block
also has a zero-current state.

Return ratio
~~~~~~~~~~~~

At a single break we use Middlebrook's double injection in Tian's form,

   T = (Tv·Ti − 1) / (Tv + Ti + 2),

with Tv = −v(return)/v(forward) under voltage injection and
Ti = i(return)/i(forward) under current injection. Both injections are at the
same break, so no assumption about the impedances on either side is needed.
The buffer loop's two halves are driven in antiphase, which is the
differential mode of the symmetric pair, and their voltages and currents are
subtracted before the formula is applied.

On a shared node each of the two breaks is injected on its own, by voltage
and by current, while the other break stays closed. These four sweeps give
the 4 x 4 admittance of the rest of the channel at the two forward and two
return nodes. Tian's 1 + T equals the admittance of the closed break divided
by the same admittance with its forward-to-return transfer replaced by the
reverse transfer. For two breaks we take the ratio F of the two determinants
and use T = F − 1 as the node's return ratio. For one break this is Tian's
formula, and for two amplifiers that sense the same node it is the sum of
their two return ratios, each with its own loading. The unit tests check both
on synthetic networks. A single injection into both breaks with the returns
summed agrees with this only when the two loops are alike, which the IF
amplifier's loop and a transconductor's loop on node 1 are not.

A break fails the run, rather than printing a figure, when:

- its return ratio at 1 kHz is below unity,
- its phase at 1 kHz lies outside −150 to +30 deg (the loop does not feed
  back negatively),
- it does not fall through unity below 1 GHz, or is still above unity at
  1 GHz.

Where the gain falls through unity more than once, the worst margin is
taken.

The phase window is wider than ±90 deg on the negative side because of node
3. With both node-3 loops open the node's common mode has a real
right-half-plane pole p, so the return ratio has the shape −K/(1 − s/p), and
the closed loop cancels the pole by encircling −1 once counterclockwise. Its
phase at 1 kHz lies between −180 and −90 deg and depends on how far p sits
below 1 kHz. The margin at the crossover near 1 MHz is not affected. With the
load lengths by driven node and the L = 1.5 loads (``doc/gm_cell.rst``) node 3
reads −144 deg at ss and −116 deg at ff at 1 kHz, and −48 deg at tt (the run
below). At ss and 1.9 V it reads −152 to −157 deg (``signoff sim
signoff/etalif.toml stability --at temp=-40,85 --at vdd=1.7,1.9`` on commit
887a9dc), so the testbench stops there. Over the other corners and
crossings of that run node 3 reads −10 to −144 deg at 1 kHz, so the shape
above does not hold everywhere, and its margin at the crossover is 88.4 to
90.8 deg. The circuit before the load lengths (commit fd461b9) also
read −154 deg at ss, 1.9 V and −40 C. Neither crossing is a row, and the item stands in
``signoff/pending``.

Results
-------

Phase margin and unity-gain frequency of every break, from the stability
bench of the ``.ci/run`` of commit 887a9dc (extracted L2 core, loads at
L = 1.5 um):

==============  ======  ======  ======  ======  ======  ======  ======  ======  ======
break           phase margin (deg)      unity gain (MHz)        gain at 1 kHz (dB)
--------------  ----------------------  ----------------------  ----------------------
\               tt      ss      ff      tt      ss      ff      tt      ss      ff
==============  ======  ======  ======  ======  ======  ======  ======  ======  ======
buffer          76.1    75.1    76.9    22.7    22.7    24.0    30.4    31.4    29.2
node 1          113.1   111.8   114.3   1.48    1.21    1.86    34.4    34.6    34.1
X2              87.5    87.9    87.9    0.95    0.78    1.18    49.9    55.4    51.0
node 3          88.9    89.2    90.5    1.01    0.82    1.27    57.4    53.7    61.1
X4              88.5    88.7    89.4    1.07    0.87    1.36    55.4    56.6    62.3
node 5          85.5    86.4    84.8    0.95    0.78    1.17    28.2    27.4    28.2
bias V/R        67.2    67.6    67.1    3.29    2.83    3.88    53.1    48.9    53.3
bias reference  69.6    70.6    68.5    3.40    2.86    4.01    36.7    35.2    36.5
==============  ======  ======  ======  ======  ======  ======  ======  ======  ======

The printed figures are ``pm_BREAK_deg``, ``unity_BREAK_mhz``,
``gain_BREAK_db`` and ``phase_BREAK_deg`` (the phase at 1 kHz), with BREAK one
of ``buffer``, ``node1``, ``x2``, ``node3``, ``x4``, ``node5``, ``bias_vr``
and ``bias_reference``. The rows take:

==========================  ==========================================  ======  ======  ======
figure                      from                                        tt      ss      ff
==========================  ==========================================  ======  ======  ======
``gm_cmfb_pm_deg``          lowest of node 1, X2, node 3, X4, node 5    85.5    86.4    84.8
``ifa_loop_pm_deg``         buffer                                      76.1    75.1    76.9
``ifa_cm_pm_deg``           node 1                                      113.1   111.8   114.3
``bias_vr_pm_deg``          bias V/R                                    67.2    67.6    67.1
``bias_reference_pm_deg``   bias reference                              69.6    70.6    68.5
==========================  ==========================================  ======  ======  ======

Every break meets 45 deg at every corner, and node 5 has the lowest
transconductor margin at all three.

The isolated copies that this testbench replaced gave 82.6, 84.1 and 81.4
deg for a transconductor loop on a copy of node 5, 76.8, 75.1 and 78.1 deg
for the buffer loop and 59.1, 60.7 and 58.3 deg for the IF amplifier's
common-mode loop (tt, ss, ff).

- The buffer loop is local to the IF amplifier.
- On node 1 the crossover (1.2 to 1.9 MHz) is set by the transconductor's
  loop, and the joint return ratio falls through unity only once. The IF
  amplifier's own crossover near 20 MHz, which limited the isolated copy to
  58 to 61 deg, does not appear in the channel. There node 1 also carries
  gm2a's outputs and its 0.5 pF capacitors from each output to the load-gate
  line, which the isolated copy did not have.

Load-current split
------------------

For each cell on a shared node the testbench prints how far the current of
its loads departs from the current of its own tails, in percent of its tails,
at the channel's operating point (``split_NODE_CELL_pct``). The cells of the
extracted L2 core are not probed. The figures below come from the schematic
core, before the IF amplifier's slices and the load lengths. For the IF
amplifier the loads are M5 and M14 and the tails are M4. A positive split
means the cell's loads supply current that the other cell's tails take, so
the two splits on a node have opposite signs.

=========  ===================  ======  ======  ======
node       cell                 tt      ss      ff
=========  ===================  ======  ======  ======
node 1     IF amplifier         -0.39   +1.05   -1.20
node 1     L2 gm2a              +0.41   -1.10   +1.28
X2         L2 gm1a              -0.09   +0.07   -0.29
X2         L2 gm1b              +0.07   -0.06   +0.22
node 3     L2 gm2b              -0.76   -0.87   -0.70
node 3     L4 gm2a              +0.87   +1.00   +0.81
X4         L4 gm1a              +0.30   +0.22   +0.41
X4         L4 gm1b              -0.37   -0.27   -0.50
node 5     L4 gm2b              +0.87   +0.86   +0.96
node 5     load termination     -0.94   -0.93   -1.03
=========  ===================  ======  ======  ======

Every split is within 1.3 % of the cell's tail current. In the run above the
probed cells give -0.8, +1.7 and -3.0 % for the IF amplifier on node 1 (tt,
ss, ff), whose M4 now includes the trim slices, and within 1.1 % for the L4
cells and the termination.

Limits of this run
------------------

- Only code 7 in normal mode is run. Codes 0 and 15 and test mode are not.
- The splits are those of the nominal operating point. The bench runs no
  mismatch samples, so the offsets between two loops on one node that
  mismatch brings are not in these figures.
- The buffer loop is broken in its differential mode only. Its common mode
  (both halves in phase) is not broken.
- One run of the testbench (one operating point and 26 ac sweeps) took 39
  to 54 s of wall time on one thread in the ``.ci/run`` of commit 887a9dc,
  beside other jobs (from its files' times).
