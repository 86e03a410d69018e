Channel design note
===================

ETALIF amplifies the mixer's differential IF by 10 dB and filters it with a
fifth-order Butterworth gm-C ladder whose edge is 3.0 MHz. The IF amplifier
is a transconductor whose output current drives ladder node 1, where R2 is
the source termination. The ladder has two floating gyrator inductors (L2
between nodes 1 and 3, L4 between nodes 3 and 5) and a ninth transconductor
with its output crossed onto its input as the load termination. Every
transconductor is cut into a 25-unit core and slices of 1, 2, 4 and 8 units,
so the trim word moves all of them together, and code 7 (32 units) is
nominal.

This note keeps the level plan and the budgets that the cells are sized
from. The cells' own notes give their sizes and measured figures.

Level plan
----------

The passband gain from the source EMF to the output is +10 dB (A0 = 3.16).
At DC the doubly terminated ladder passes half of the Thevenin voltage of
the IF amplifier and R2, so the amplifier's transconductance must be
2·A0/Rt. The swing on each ladder node is then fixed by the IM3 test (two
tones at 1.9 and 2.1 MHz, 50 mV peak each at the source). ``make prototype``
prints these peaks with every element value:

=========  ====================================
node       two-tone peak, differential (V)
=========  ====================================
node 1     0.288
node 3     0.380
X2         0.373
node 5     0.313
X4         0.404
=========  ====================================

The fast corner's trimmed gain is near 11 dB, which adds about 12 %. The
gyrators use unequal transconductances: r = gm2/gm1 is 1.081 for L2 and
0.702 for L4, which gives the internal node X the same peak as the larger
ladder node it joins.

Termination
-----------

Three quantities set the dynamic range at a fixed gain: the termination Rt,
the ratio k of each cell's tail current to its own peak signal current, and
the cell's excess noise factor eps (its output noise current density over
4kT·Gm).

- The cells' power goes as k/Rt.
- The ladder's input-referred noise power goes as eps·Rt.
- The IF amplifier's transconductance is 2·A0/Rt, so its peak current at the
  IM3 test, and with it the current that keeps that peak at most 0.6 of the
  follower's bias, goes as 1/Rt.

We use Rt = 10 kOhm, the top of the range that the ladder's noise allows.
The IF amplifier then needs about 105 uA per follower for the 63 uA peak in
R1, which keeps it near 0.8 mW, and the nine cells carry 1.49 mA of tail
current at k = 2.3. At 9 kOhm the same k and the same follower rule put the
channel at about 4.05 mW, over the 4 mW limit.

Cell form and tail ratio
------------------------

The transconductor is a source-degenerated NMOS pair. A cell study compared
it with a locally regulated cell, in which a flipped voltage follower holds
each source a fixed shift below its input and a 1:1 mirror copies the
resistor current to the output (``doc/gm_cell.rst`` has both sets of block
figures). The regulated core lost on every count that matters here: its
follower fell into triode at the X4 peak, and its follower source, mirror and
load all reach the output in full, so its eps was about four times that of
the pair at a higher power.

The pair's IM3 follows k and hardly depends on the pair's size, and k = 2.3
is the smallest ratio that gives -55 dBc for one cell at the node-5 level at
tt. The ladder's nine cells add their products at the output, so the channel
comes out about 10 dB above a single cell.

eps was the hard part. The kit's nfet_01v8 shows a drain thermal noise near
2.2·4kT·gm, so an undegenerated current source is expensive, and the first
resized cell still had eps = 11 (tails 6.1, loads 3.3). Two changes brought
it down to about 3.6:

- One common tail per slice, with the degeneration split into two halves
  from the sources to the tail node. For differential signals this is the
  same cell, but tail noise is now common mode and never reaches the output.
  The DC drop across each half is about k times the cell's own input peak
  over two, so the tail runs near weak inversion from a local low-density
  line to keep its headroom on the cells that sense X2, X4 and node 3.
- res_high_po source degeneration on the PMOS loads, whose current noise
  then approaches 4kT/R instead of 2.2·4kT·gm.
