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
3 at ff. There the return ratio at 1 kHz is 62 dB at −105.5 deg, and its phase
rises toward −90 deg above that (−95 deg at 3 kHz in the same run). This is
the shape of −K/(1 − s/p) with p below 1 kHz. With both node-3 loops open the
node's common mode has a real right-half-plane pole, and the closed loop
cancels it by encircling −1 once counterclockwise. The margin at the 1.3 MHz
crossover is not affected.

Results
-------

Phase margin and unity-gain frequency of every break, made by
``signoff sim signoff/etalif.toml stability --corner tt`` and the same
command with ``--corner ss`` and ``--corner ff`` (schematic netlists):

=========  ======  ======  ======  ======  ======  ======  ======  ======  ======
break      phase margin (deg)      unity gain (MHz)        gain at 1 kHz (dB)
---------  ----------------------  ----------------------  ----------------------
\          tt      ss      ff      tt      ss      ff      tt      ss      ff
=========  ======  ======  ======  ======  ======  ======  ======  ======  ======
buffer     76.8    75.1    78.1    26.8    28.3    26.5    32.7    34.3    30.8
node 1     121.0   116.8   124.4   1.78    1.37    2.34    34.9    34.8    34.3
X2         87.7    87.6    88.4    1.05    0.85    1.32    54.3    55.5    55.0
node 3     89.7    88.9    91.8    1.05    0.85    1.33    59.9    58.7    62.2
X4         88.7    88.3    90.1    1.04    0.85    1.32    57.3    57.4    60.9
node 5     84.6    85.7    83.9    0.93    0.77    1.15    28.7    28.0    28.8
=========  ======  ======  ======  ======  ======  ======  ======  ======  ======

The printed figures are ``pm_BREAK_deg``, ``unity_BREAK_mhz``,
``gain_BREAK_db`` and ``phase_BREAK_deg`` (the phase at 1 kHz), with BREAK one
of ``buffer``, ``node1``, ``x2``, ``node3``, ``x4`` and ``node5``. The three
rows of the specification take:

======================  ==========================================  ======  ======  ======
figure                  from                                        tt      ss      ff
======================  ==========================================  ======  ======  ======
``gm_cmfb_pm_deg``      lowest of node 1, X2, node 3, X4, node 5    84.6    85.7    83.9
``ifa_loop_pm_deg``     buffer                                      76.8    75.1    78.1
``ifa_cm_pm_deg``       node 1                                      121.0   116.8   124.4
======================  ==========================================  ======  ======  ======

Every break meets 45 deg at every corner, and node 5 has the lowest
transconductor margin at all three.

The isolated copies that this testbench replaces gave 82.6, 84.1 and 81.4
deg for a transconductor loop on a copy of node 5, 76.8, 75.1 and 78.1 deg
for the buffer loop and 59.1, 60.7 and 58.3 deg for the IF amplifier's
common-mode loop (tt, ss, ff).

- The buffer loop is local to the IF amplifier and reads the same as before.
- The lowest transconductor margin (node 5) is 1.6 to 2.5 deg above that of
  the isolated copy, and X2, node 3 and X4 sit near 90 deg.
- On node 1 the crossover (1.4 to 2.3 MHz) is set by the transconductor's
  loop, and the joint return ratio falls through unity only once. The IF
  amplifier's own crossover near 20 MHz, which limited the isolated copy to
  58 to 61 deg, does not appear in the channel. There node 1 also carries
  gm2a's outputs and its 0.5 pF capacitors from each output to the load-gate
  line, which the isolated copy did not have.

Load-current split
------------------

For each cell on a shared node the testbench prints how far the current of
its loads departs from the current of its own tails, in percent of its tails,
at the channel's operating point (``split_NODE_CELL_pct``). For the IF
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

Every split is within 1.3 % of the cell's tail current.

Limits of this run
------------------

- Only code 7 in normal mode is run. Codes 0 and 15 and test mode are not.
- The splits are those of the nominal operating point. The bench runs no
  mismatch samples, so the offsets between two loops on one node that
  mismatch brings are not in these figures.
- The buffer loop is broken in its differential mode only. Its common mode
  (both halves in phase) is not broken.
- One run of the testbench (one operating point and 22 ac sweeps) takes 65
  to 85 s of CPU on one thread.
