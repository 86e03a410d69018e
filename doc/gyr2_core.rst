L2 gyrator core
===============

Cell
----

``etalif_gyr2`` (``spice/etalif_gyr2.sp``) is the L2 gyrator with the two
shunt capacitors beside it, and it is the block that is drawn in Magic. The
cell contains the four L2 transconductors and three differential capacitor
arrays:

========  =====================  ========  ==========  ===============  ==========
cell      connection             Gm (uS)   tail (uA)   wtail, lres      lload (um)
========  =====================  ========  ==========  ===============  ==========
xgm1a     node 1 into X          96.2      63.8        7.103, 21.09     258
xgm1b     node 3 into X          96.2      84.1        9.501, 22.05     258
xgm2a     X into node 1          104.0     89.2        10.05, 20.2      370
xgm2b     X into node 3          104.0     89.2        10.05, 20.2      243
========  =====================  ========  ==========  ===============  ==========

Each cell's load resistors take the length that the crest of the node it
drives allows (``doc/gm_cell.rst``). xgm2a drives node 1, the smallest crest
of the ladder, and takes the longest.

C1, C3 and C_X are arrays of one 8.5 um ``cap_mim_m3_1`` unit (150.1 fF), 6,
28 and 20 units a half. Each array's two halves are anti-parallel, so each
side of a node sees one top and one bottom plate. The cell holds no wire-load
estimate, because the extraction brings the core's own wiring.

The X pair (``xp``, ``xn``) stays inside the cell. Each transconductor's
amplifier output ``cmo`` and load-gate line ``lg`` are both ports, and the
ladder ties them. The common-mode loops therefore close outside the drawn
cell, and the loop testbench can break them in the ladder whether the core is
its schematic or its extraction.

Layout
------

``layout/etalif_gyr2.tcl`` draws the core (``make layout``, about 10 s on one
core). It places the kit's own device cells by loops and wires them with
straight metal. There is no router, and the routing tracks are packed by the
script. The core is 514.7 x 552.6 um (284,400 um2). ``doc/etalif_gyr2.png``
shows it (``make png``, by ``layout/render.py``).

.. image:: etalif_gyr2.png
   :width: 400

- The four transconductors are stacked, gm1a (node 1) at the top, then gm2a
  and gm2b (X into nodes 1 and 3), and gm1b (node 3) at the bottom. Each is
  374 um wide and 131 to 150 um high. The script draws one variant of the
  cell for each set of sizes (``n1``, ``n3``, ``x2n1`` and ``x2n3``), and the
  load resistor chains of a variant take its load length with the segment
  counts of the 192 um chains, so the load row grows with the length.
- In each transconductor the rows are, from the top: load resistors, loads,
  input pairs in their own deep n-wells, degeneration resistors, tails, and
  enable switches. The core slice sits on the left, then the slices of 1, 2,
  4 and 8 units, the common-mode amplifier and the two compensation MIMs.
- Input pairs are single fingers in an A B B A pattern. Loads are grouped
  A | B | A, because the two sides have their own wells. Every matched row ends
  in poly dummies.
- The arrays stand in a column on the left, each beside the cells on its node,
  with a channel of 18 vertical metal3 trunks between them and the cells.
- Each array is a checkerboard of the two halves inside a ring of dummy units
  whose plates are tied to vss. The count is trimmed by a hole of dummy units
  in the middle (2 x 2 in C1 and C3, 2 x 4 in C_X), which holds as many units
  of one half as of the other in point-symmetric pairs, so both centroids stay
  at the array's centre. No vss wire reaches inside an array, so each hole
  unit has its plates joined and tied to the bus below it, half of them to p
  and half to n. An earlier version left them floating, and the channel's
  operating point then needed gmin stepping on those nets.

``signoff run signoff/etalif_gyr2.toml`` runs DRC (the kit's KLayout deck and
Magic's full rules), LVS against ``spice/etalif_gyr2.sp`` with the
transconductor's netlist, and the capacitance-only extraction, one thread
each. The planted fault ``layout_unit_missing`` leaves one unit of C_X off its
array, and LVS must fail on it.

Extracted capacitance
---------------------

We resized the arrays once from the extraction. The first core had 8, 30 and
24 units a half, the prototype's values less the cells' own capacitance. Its
extraction added a differential 364, 458 and 731 fF beyond the units on nodes
1, 3 and X, from the arrays' buses and the transconductors' port tracks (the
inputs run across all five slices, about 30 fF a pair, and the outputs about
108 fF). That is 15, 5 and 10 % of the three capacitors. Magic also places
7.0 fF between the plates of every unit, which the MIM model's perimeter term
already holds, so an extracted unit counts 157.1 fF. ``make prototype`` now
takes the wiring and the extracted unit into account and gives 6, 28 and 20
units, rounded to even counts for the checkerboards.

The extraction of the resized core (``signoff run signoff/etalif_gyr2.toml``),
differential, against the prototype value with the wire-load estimates that
the schematic held before:

=====  ===========  ===========  ===========  =============  ==========
node   units        wiring p-n   to others    total          against
       (fF)         (fF)         p / n (fF)   (fF)           target
=====  ===========  ===========  ===========  =============  ==========
1      1801         261          356 / 360    2242           -9.4 %
3      8405         630          415 / 433    9247           +1.0 %
X      6004         649          686 / 700    6999           -2.5 %
=====  ===========  ===========  ===========  =============  ==========

The targets are 2473, 9152 and 7181 fF. C1 is 9 % low, because the even
count moves it in steps of 2 x 314 fF, and 8 units would make it 14 % high.

The longer load resistors of the present core move the wiring and the
capacitance to other nodes by at most 4 fF on each node. We summed the
capacitors of its extraction (``make extracted`` on commit 7848e3a) and of the
core before it (commit fd461b9) by node, with a script that we did not keep.
The L = 1.5 loads, narrower than the L = 2 loads, take 19 to 22 fF off each
side of nodes 1 and 3 and 32 to 33 fF off each side of X (the same sum, on
commits 82afee6 and 887a9dc), less than a tenth of a unit as a differential
capacitance, so the counts and the table stand.

The channel simulates the sign-off's own extraction (``signoff extract``)
with two reductions, made by ``layout/merge_fingers.py`` (``make extracted``):

- Each transistor's fingers are joined into one device with its finger
  count, total width and summed junction areas, as the schematic draws it.
  Magic extracts every finger as a device, 1192 transistors against the
  schematic's 276.
- Each coupling under 1 fF (4332 of 5433 capacitors, 4.3 % of the core's
  capacitance) is moved to ground on both of its nets, so every net keeps its
  total capacitance.

With the core's plain extraction a test-mode transient at tt took 2.7 times
as long as on the schematic, which the time budget of CI cannot hold.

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

The transconductor's schematic holds no wire-load estimate either, so that
the drawn core can be compared with it. The cells that are not drawn (L4 and
the termination) carry their 30 fF a port in ``spice/etalif_gyrator.sp`` and
``spice/etalif_ladder.sp``. The 10 fF that the schematic placed on each core
source node has no place outside the cell and is gone. Node 1 and node 3 also
run outside the core, to the IF amplifier and to L4, and that wiring has no
estimate until a level above the core is drawn.

The core is a leaf of the channel's configuration ``signoff/etalif.toml``, a
``[[cell]]`` with its schematic, its Magic view and the joined extraction.
Every channel bench runs on the core's extraction (capacitance only) with
every other cell as its schematic. The command benches list the core in their
``cell`` key, so that ``$SIGNOFF_NETLIST`` carries it. An extraction is flat
and its devices are renumbered, so the benches leave the four L2 cells out of
their device probes (operating-point margins, tail currents, load-current
splits) and print a note that says so.

Configuration of the core
-------------------------

``signoff/etalif_gyr2.toml`` is of kind analog and judges the core alone.
There are no locked limits for the core, and the channel's locked limits are
of kind models, which an analog configuration cannot include. Its corners are
therefore a copy of the three locked ones (tt, ss and ff, with their resistor
and capacitor corners), and a unit test keeps the two lists equal. The core's
schematic is listed together with the transconductor's netlist, which it
instantiates. The row is held to the extraction.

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

Core alone
~~~~~~~~~~

``signoff run signoff/etalif_gyr2.toml``, in the ``.ci/run`` on a clean clone
of commit d847b65, passed DRC (the kit's KLayout deck and Magic's full rules,
zero errors), LVS, the extraction, the inductance row and the layout fault.
On the extracted core at tt the inductance is 843.3 uH with node 1 driven and
841.7 uH with node 3 driven, -1.8 and -1.9 % from the prototype's 858.4 uH,
with a quality factor of 22.7 and 22.2.

With the load lengths by driven node, the ``.ci/run`` on a clean clone of
commit 7848e3a passed the core's configuration again (DRC, LVS, the
extraction, the inductance row and the layout fault). The inductance is
843.3 uH with node 1 driven and 841.7 uH with node 3 driven, as before.

With the L = 1.5 loads, the ``.ci/run`` on a clean clone of commit 887a9dc
passed it again, after two layout failures in the redraw
(``doc/failures/load_stripe_pitch.rst``). The inductance is 839.1 uH with node 1 driven and 837.6 uH
with node 3 driven, the loads' smaller capacitance on C_X taking 0.5 % off.

On the schematic core, before it was drawn, the same bench gave 843.8 and
842.3 uH at tt, 1115 uH at ss and 602 uH at ff (``signoff sim
signoff/etalif_gyr2.toml gyr2_inductance --corner C``). The prototype gives
844.6 uH from C_X with the cells' own capacitance (8.45 pF) and
gm1·gm2 = 1/Rt².

Channel on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every locked row ran again with the channel on the extracted core, in the
``.ci/run`` on a clean clone of commit d847b65, against the last run on the
schematic core (``.ci/run`` on commit e9590f4):

==========================================  =====================  =====================
figure (tt / ss / ff)                       schematic core         extracted core
==========================================  =====================  =====================
edge after trim (MHz)                       3.00 / 3.01 / 2.96     2.95 / 3.03 / 2.95
edge at code 7, untrimmed (MHz)             3.00 / 2.47 / 3.76     2.95 / 2.42 / 3.72
edge at 1.7 V and 85 C, ss / ff (MHz)       2.80 / 2.94            2.82 / 2.92
attenuation at 8 MHz (dB)                   41.4 / 42.0 / 41.4     41.0 / 40.5 / 41.0
noise at 1 MHz (nV/rtHz)                    16.80 / 15.79 / 17.37  16.82 / 15.83 / 17.37
IM3 (dBc)                                   -43.0 / -44.2 / -38.1  -43.0 / -45.0 / -39.3
prediction error (%)                        0.01 / 2.75 / 0.77     0.01 / 1.99 / 1.02
gain at 1 MHz (dB)                          9.60 / 9.54 / 9.64     9.59 / 9.52 / 9.63
==========================================  =====================  =====================

The extraction lowers the edge at code 7 by 1.5 % at tt, and the trim
constants were then calibrated on the extracted core (rho 0.840 against 0.853,
slice exponent 1.115 against 1.154; 0.848 and 1.108 since the L = 1.5 loads). The first run on the extracted core,
with the schematic's constants, missed the edge at ss, 1.7 V and 85 C
(2.728 MHz, ``doc/failures/edge_extracted_core.rst``). C1, 9 % below its
target, leaves the attenuation 0.4 to 1.5 dB lower and the response within the
edge rows. IM3 at ff and at ff with 1.7 V and 85 C still misses its row, as on
the schematic core.

Not done
--------

- Density and antenna rules were not run, and there is one vdd and one vss
  connection per transconductor, with no check of IR drop or current density.
- The cmo and lg ports of each cell end on metal4 beside their cell, not at
  the block's edge.
- The wiring of nodes 1 and 3 outside the core (to the IF amplifier and to L4)
  has no estimate.
