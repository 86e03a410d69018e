L2 gyrator core
===============

Cell
----

``etalif_gyr2`` (``spice/etalif_gyr2.sp``) is the L2 gyrator with the two
shunt capacitors beside it, and it is the block that is drawn in Magic. The
layout is not drawn yet, so every figure in this note comes from the
schematic. The cell contains the four L2 transconductors and three
differential MIM capacitors:

========  =====================  ========  ==========  ===============
cell      connection             Gm (uS)   tail (uA)   wtail, lres
========  =====================  ========  ==========  ===============
xgm1a     node 1 into X          96.2      63.8        7.103, 21.09
xgm1b     node 3 into X          96.2      84.1        9.501, 22.05
xgm2a     X into node 1          104.0     89.2        10.05, 20.2
xgm2b     X into node 3          104.0     89.2        10.05, 20.2
========  =====================  ========  ==========  ===============

C1 (24.50 um), C3 (47.55 um) and C_X (42.00 um) are each two square
``cap_mim_m3_1`` halves in anti-parallel, so each side of a node sees one top
and one bottom plate. These are the sizes that the ladder and the gyrator
held before. The capacitor arrays will later replace the halves with
common-centroid units. The cell holds no wire-load estimate, because the
extraction brings the core's own wiring.

The X pair (``xp``, ``xn``) stays inside the cell. Each transconductor's
amplifier output ``cmo`` and load-gate line ``lg`` are both ports, and the
ladder ties them. The common-mode loops therefore close outside the drawn
cell, and the loop testbench can break them in the ladder whether the core is
its schematic or its extraction.

Ports
-----

=========================  ========  ======================================================
port                       kind      function
=========================  ========  ======================================================
vdd, vss                   supply    1.7 to 1.9 V
n1p, n1n                   analog    ladder node 1, with C1
n3p, n3n                   analog    ladder node 3, with C3
vcm                        bias      common-mode reference of the cells' loops
vbn                        bias      unit-current line from the bias block
en0 to en3, enb0 to enb3   digital   slice enables of the trim word and their complements
cmo1a, lg1a                analog    gm1a amplifier output and load-gate line
cmo1b, lg1b                analog    gm1b amplifier output and load-gate line
cmo2a, lg2a                analog    gm2a amplifier output and load-gate line
cmo2b, lg2b                analog    gm2b amplifier output and load-gate line
=========================  ========  ======================================================

In the channel
--------------

The ladder instantiates the core as ``xl2`` and ties each amplifier output to
its load-gate line, on a net named after the load-gate port. L4, C5 and the
load termination stay in the ladder, and L4 is still an ``etalif_gyrator``.
Flattened, the ladder holds the same devices on the same nets as before,
except for six wire-load estimates that are no longer in the channel:

==============  ======================  ==========
capacitor       node                    per side
==============  ======================  ==========
cw1p, cw1n      node 1 (ladder)         20 fF
cw3p, cw3n      node 3 (ladder)         30 fF
cwxp, cwxn      X2 (L2's gyrator)       20 fF
==============  ======================  ==========

Note that node 1 and node 3 also run outside the core, to the IF amplifier
and to L4. That wiring has no estimate in the channel until a level above the
core is drawn.

The core is a leaf of the channel's configuration ``signoff/etalif.toml``, a
``[[cell]]`` whose schematic is ``spice/etalif_gyr2.sp`` and whose ``layout``
is empty for now. Once the Magic view exists, ``layout`` names it, and the
channel's benches run on the core's extraction (capacitance only) with every
other cell as its schematic. The command benches (trim, testmode, im3,
stability) and the calibration list the core in their ``cell`` key, so that
``$SIGNOFF_NETLIST`` carries it. The ladder does not include the core's file,
because the sign-off supplies it.

The netlist that the sign-off writes holds ``etalif_gm`` twice, once under
the core. ngspice prints "redefinition of .subckt etalif_gm, ignored" and
keeps the first copy, and both copies come from the same netlist.

Configuration of the core
-------------------------

``signoff/etalif_gyr2.toml`` is of kind analog and judges the core alone.
There are no locked limits for the core, and the channel's locked limits are
of kind models, which an analog configuration cannot include. Its corners are
therefore a copy of the three locked ones (tt, ss and ff, with their resistor
and capacitor corners), and a unit test keeps the two lists equal. The core's
schematic is listed together with the transconductor's netlist, which it
instantiates. DRC, LVS and extraction run on ``layout`` once it names the
core's view. Until then they are not applicable, and the one row is held to
the schematic.

The row is the inductance between nodes 1 and 3 at 1 MHz and code 7. It must
lie within 5 % of the prototype's L2 of 858.4 uH (``make prototype``), so
from 815.5 to 901.3 uH, and a unit test ties these bounds to the prototype.

The row binds at tt only. At a held code L = C_X/(gm1·gm2) goes as C/gm², so
it moves by about 30 % at ss and ff (see Results). The core alone has no
trim. In the channel the production trim restores gm/C, and the edge rows
judge the result.

Inductance testbench
--------------------

``benches/gyr2_inductance.sp`` biases the core from an ``etalif_bias``
instance at code 7, with the trim and test pins driven through 1 kOhm, and
closes the four common-mode loops as the ladder does. A 0 V source lies
across each node pair, and each node's common mode is left to the cell that
drives the node. One source is driven with ac 1 while the other shorts its
node pair differentially. The current in the short gives the transfer
impedance Z = V/I = R + jωL, and L = Im(Z)/ω.

C1 and C3 carry none of that current. A driving-point impedance at node 1
would read C1 in parallel with L, about 12 % high at 1 MHz.

The deck measures both directions (node 1 driven with node 3 shorted, then
the reverse) and prints ``inductance_uh`` and ``quality`` (ωL/R) for each, so
the row takes the worse of the two. It first checks the bias block's
reference current and stops with an error below 3.5 uA, because the block
also has a zero-current operating point.

Results
-------

Made by ``signoff sim signoff/etalif_gyr2.toml gyr2_inductance --corner tt``
and the same command with ``--corner ss`` and ``--corner ff``, on the
schematic:

======  =============  =============  ==========  ==============  ================
corner  node 1 driven  node 3 driven  quality     reference (uA)  against 858.4 uH
======  =============  =============  ==========  ==============  ================
tt      843.8 uH       842.3 uH       26.0, 25.5  5.02            −1.7 %, −1.9 %
ss      1115.3 uH      1115.0 uH      31.0, 30.2  4.08            +29.9 %, +29.9 %
ff      602.9 uH       601.2 uH       20.3, 20.0  6.36            −29.8 %, −30.0 %
======  =============  =============  ==========  ==============  ================

The row is met at tt. From the prototype we expect 844.6 uH there. The
capacitance on X (C_X with the cells' own) is the prototype's 8.58 pF less
the 1.6 % calibration offset in ``etalif/prototype.py``, so 8.45 pF, and
gm1·gm2 is 1/Rt² with Rt = 10 kOhm. Both measured directions lie within
0.3 % of that.

``signoff run signoff/etalif_gyr2.toml`` ends OPEN. The row fails only
because the core has no layout yet, its schematic item passes, and DRC, LVS,
extraction and LEF are not applicable.

The channel still works with the core as a leaf. We ran
``signoff sim signoff/etalif.toml function --corner tt`` and
``signoff sim signoff/etalif.toml stability --corner tt`` with the schematic
of every cell. The figures before the change are those recorded in the
Results sections of the project overview and of the loop stability note:

================  ======  ==============
figure            before  with the core
================  ======  ==============
gain_db           9.60    9.60
power_mw          3.96    3.96
gm_cmfb_pm_deg    84.6    84.6
ifa_loop_pm_deg   76.8    76.8
ifa_cm_pm_deg     121.0   121.1
================  ======  ==============

The stability run broke every loop, with L2's four on the core's ports in the
ladder. Its X2, node 3, X4 and node 5 margins (87.7, 89.7, 88.7 and 84.6 deg)
and its load-current splits equal those of the loop note to the printed
digit. The same testbench at ss gave 85.7, 75.1 and 116.9 deg for the three
rows, and at ff 83.9, 78.1 and 124.5 deg.

Not done yet
------------

- The layout is not drawn, and DRC, LVS and extraction have not run.
- The trim, testmode and im3 benches were not run with the core as a leaf.
- Some channel measurements probe devices by their schematic path inside L2:
  the operating-point and tail-current probes of the trim and im3 benches,
  and the load-current split of the stability testbench. An extracted cell is
  flat and its devices are renumbered, so those probes must change before the
  channel runs on the core's extraction.
