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

With a fixed IF amplifier the fast corner's trimmed gain was near 11 dB,
12 % above these peaks, and the headroom rule below keeps that 12 %. The IF
amplifier's output mirror now follows half of each trim step, which holds the
trimmed gain between 9.4 and 9.7 dB at the corners and at 85 C (the trim
bench's noise runs in the ``.ci/run`` of commit 6e94d66). The gyrators use
unequal transconductances: r = gm2/gm1 is 1.081 for L2 and 0.702 for L4,
which gives the internal node X the same peak as the larger ladder node it
joins.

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
The nine cells then carry 1.49 mA of tail current at k = 2.3 (``make
prototype``), and the IF amplifier's followers carry 115 uA each and its
outputs 94 uA through a 0.8 mirror at code 7, 0.84 mW in all (``ifa_ac``).
The channel draws 3.98 mW at tt. At 9 kOhm every one of these currents grows by a ninth,
which by the same scaling puts the channel near 4.4 mW, over the 4 mW limit.

Cell form and tail ratio
-------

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

Budgets
-------

The channel's limits are 4 mW at tt, 18 nV/rtHz at 1 MHz and -40 dBc of IM3
at every corner. We split them as follows. The achieved block figures come
from the block decks at tt, code 7 (``python3 -m etalif.blocks``).

===============================  ===============  =========================
figure                           budget           block figure
===============================  ===============  =========================
nine transconductors             2.5 to 3.0 mW    3.1 mW (estimate, gm_cells)
IF amplifier                     0.85 mW          0.84 mW (ifa_ac)
bias                             0.1 mW           0.06 mW (bias_current)
transconductor eps               3.5              3.03 to 3.52 by load length,
                                                  3.34 mean (gm_noise)
ladder noise, input-referred     12 nV/rtHz       about 11.7 (from the
                                                  mean eps)
IF amplifier noise               9.5 to 10.5      10.8 nV/rtHz (ifa_noise)
IM3 of one cell, node-5 level    -55 dBc          -54.8 dBc (gm_im3)
IM3 of the IF amplifier          -55 dBc          -57.3 dBc (ifa_im3)
===============================  ===============  =========================

The ladder's input-referred noise is about 16.9 nV/rtHz times the square root
of (eps/10)(Rt/7 kOhm), a scaling of the first cut's breakdown (eps near 10 at
7 kOhm). The two noise figures add in power, so the channel sits near
16 nV/rtHz at 27 C. Every thermal source grows as the square root of the
absolute temperature, so 85 C adds about 9 %, which takes the channel to
17.6 to 17.9 nV/rtHz there with the code held from 27 C.

Headroom
~~~~~~~~

At 1.7 V, at -40 and 85 C and at every IM3 peak plus the fast corner's 12 %,
every tail, pair, load and amplifier device must keep 50 mV above V_DSAT.

- The tightest node is X4, at +-0.20 V per side (+-0.23 V at ff). On the load
  side vcm = 1.20 V leaves about 0.27 V under the supply for the load's
  V_DSAT and its degeneration drop. Each cell's drop is sized for the node it
  drives at the highest unit current (ff, 85 C), and IM3 at that corner keeps
  it below what the headroom alone allows (``doc/gm_cell.rst``). The loads are
  L = 1.5 um: at the same W/L, L = 2 loads lost 0.7 dB of IM3 at 1.7 V and
  85 C in the channel.
- On the tail side the drop across the degeneration halves is about k times
  the cell's own input peak over two, so the tails run near weak inversion
  (V_DSAT 57 to 98 mV) and the pair's body sits on the tail node.
- The IF amplifier's follower and M3 share the room between vcmi and vss, so
  vcmi is 1.16 V and M3 and M4 carry only 35 mV of degeneration.

Tail law
~~~~~~~~

At a held code the edge follows Gm/C. The bias block sums half a V/R current
and half a constant-gm current, both on res_high_po. Gm then moves by at
most 3.8 % and k by at most 10.6 % from -40 to 85 C over the three process
corners. A pure V/R current would hold k but lets the pair's 1/gm move Gm by
about 5 %, and a pure constant-gm current holds Gm to 3 % but moves k by
17 %. The trim is chosen at 27 C and held, so the temperature term stays in
the edge budget.

Edge after trim
~~~~~~~~~~~~~~~

The edge window is 3.0 MHz +-8 %. Its terms are the trim step (about
+-2.2 % between codes), temperature at a held code (up to 3.8 %), the count
(+-0.9 % for one count in about 110), the ratio rho of the edge to the
oscillation frequency taken from tt (on the schematic core 0.853 at tt against 0.841 at ss, 1.4 %),
and supply and mismatch.

The slice law is edge(code) = edge(7)·((25 + code)/32)^1.108, fitted over codes
0 to 15 at tt. ``make calibrate`` measures rho and the exponent at tt, 27 C and
1.8 V, with the counter in the run and the channel on the extracted L2 core. It
gave an exponent of 1.108 and 2.955 MHz at code 7, a count of 109, and rho of
0.848 from the count and 0.843 from the zero crossings over the counter's
window, with the L = 1.5 loads (commit 887a9dc). The procedure keeps 0.848,
because it predicts from the count. On the
schematic core the same bench gave 0.853 and 1.154, and the ss figures above
come from an earlier run on the schematic core at ss, 27 C and 1.8 V.

Noise breakdown
---------------

The ``trim`` bench lists every device's share of the output noise at 1 MHz
from the .noise device listing and refers it to the input. The groups below
are power sums over that listing, from the ``.ci/run`` on a clean clone of
commit 887a9dc (trimmed code, nV/rtHz). The L2 core is an extraction, whose
devices carry no names by role, so it is one group.

====================================  =======  =======  =======  =======  =======  =======
group                                 tt       ss       ff       tt       ss       ff
                                                                 85 C     85 C     85 C
                                                                 1.7 V    1.7 V    1.7 V
====================================  =======  =======  =======  =======  =======  =======
IF amplifier, all devices             10.77    9.96     11.25    11.93    12.46    11.28
L2 core, all devices                  8.09     6.81     9.36     9.06     8.64     9.53
L4 and termination load resistors     5.16     4.50     5.80     5.73     5.53     5.95
L4 and termination loads              4.28     3.53     5.00     4.88     4.66     5.12
L4 and termination degeneration       4.63     3.88     5.33     5.25     5.03     5.50
L4 and termination pairs              2.73     2.25     3.23     3.11     2.91     3.35
tails, loops, switches, bias          0.02     0.02     0.03     0.02     0.03     0.03
total                                 15.97    14.08    17.65    17.84    17.77    17.92
====================================  =======  =======  =======  =======  =======  =======

The five largest single devices at tt are all in the IF amplifier: R1
(4.94 nV/rtHz), the two followers M1P and M1N (3.46 each) and the two mirror
outputs M4P and M4N (3.24 each). The ladder's share at 85 C and 1.7 V grew by
about 1 % with the L = 1.5 loads, whose channel noise is a little higher, and
the passband gain at tt fell by 0.06 dB with them. The ladder's tails no longer appear, because
their noise is common mode. ``doc/failures/noise.rst`` has the history.

Results
-------

A sign-off run on a clean clone (``.ci/run`` on commit 887a9dc), with the
channel on the extracted L2 core and the bandgap common mode, gave at tt, ss
and ff: the edge after trim at 2.96, 3.03 and 2.95 MHz (2.95 to 2.96 MHz in
five mismatch samples, 2.81 and 2.93 MHz at 1.7 V and 85 C on ss and ff),
noise at 15.97, 14.08 and 17.65 nV/rtHz (17.63 to 17.92 at 85 C on tt, ss and
ff, both supplies), IM3 at -43.0, -41.8 and -41.0 dBc (-40.3 dBc at tt, 1.7 V
and 85 C), and 3.98 mW at tt. IM3 at ff, 1.7 V and 85 C misses its row
(-38.56 dBc). The README's table has every figure.

The same run took 7.4 minutes on eight cores and 41.4 CPU-minutes, with the
layout checks, the counter's flow and the model bench in it. Its 17 test-mode
transients with the counter in d_cosim are still the longest runs, at 41 to
58 s each in that run beside the other jobs, now that the reference clock is
a digital source and the deck integrates with the trapezoidal rule
(``doc/failures/testmode_time.rst``). The run on commit d847b65, with the
analog clock and Gear, took 27.0 minutes and 149.0 CPU-minutes.
