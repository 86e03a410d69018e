Transconductor model
====================

Model
-----

``model/etalif_gm.va`` describes one differential transconductor in
Verilog-A. With ``v_in = v(inp) - v(inn)`` and ``v_out = v(outp) - v(outn)``
the differential current out of ``outp`` (and into ``outn``) is

.. math::

   i_{out} = g_m v_{in} + g_3 v_{in}^3 - g_{out} v_{out}

and the output carries a white current noise of density
:math:`4kT \varepsilon g_m` (A²/Hz) between ``outp`` and ``outn``. Each input
has ``cin`` and each output ``cout`` to the reference pin ``ref``. The cell's
own common-mode loop is replaced by ``gcm`` (1 mS), which holds the mean of
the two outputs at ``ref`` and which no differential signal sees. OpenVAF
compiles it (``make model``) to ``build/model/etalif_gm.osdi``, and
``signoff/etalif.toml`` loads that file into every ngspice run through
``[spice] osdi``.

========  ========  ==================================================
name      unit      meaning
========  ========  ==================================================
gm        S         small-signal transconductance
g3        A/V³      third-order coefficient (negative when compressive)
gout      S         differential output conductance
cin       F         capacitance of each input to ``ref``
cout      F         capacitance of each output to ``ref``
eps       1         excess-noise factor of the output noise
gcm       S         common-mode hold, 1 mS, not fitted
========  ========  ==================================================

The IF amplifier is modelled by the same module. Its R2 sits inside the cell,
so the fitted ``gout`` and ``eps`` of the amplifier include the source
termination and its noise.

Fits
----

The ``model`` bench (``benches/model.py``, ``etalif/model.py``) fits the
model at each corner from block runs of the cells at that corner and at the
trimmed code. The code comes from the same AC search at 27 C and 1.8 V that
the ``im3`` bench uses.

We take the transconductor sizes from the sizing deck
``benches/blocks/gm_cells.sp``, in which each of the nine size groups
(``wtail`` and ``lres``, set against the prototype's Gm target, and the load
length ``lload`` of the node the cell drives) is given, and not from the
product netlists. The transistor channel runs on the product netlists, so
a netlist that has left the sizing shows up as an edge error rather than
being copied into the model. The capacitors of the model channel likewise
come from the prototype (``make prototype``): C5 and C_X4 as two MIM halves
of the drawn sides, and C1, C3 and C_X2 as the L2 core's arrays of 8.5 um
units (6, 28 and 20 units per half). The transistor channel runs on the
extraction of the drawn core, so each of these three nodes also carries what
the prototype books for the extraction. That is the units' plate fringe
(157.07 fF extracted against 149.6 fF drawn) and the core's wiring
(``CORE_WIRING_F``), placed as one differential capacitor of 0.45, 0.87 and
1.03 pF.

The bias block is solved once at the code, and the fit deck then feeds the
cells from sources at its levels. With the bias block in the deck every
operating point needs gmin stepping (about 3 s each), and the transfer sweep
alone took ten minutes. The bias block's own noise is therefore left out of
``eps``. It reaches each cell through ``vbn`` as a tail current common to both
sides.

======================  =================================================================
parameter               fit
======================  =================================================================
gm                      real part of the short-circuit output current at 1 MHz, outputs
                        held at vcm, 1 V differential drive
g3                      least squares of ``gm v + g3 v³`` on the odd part of a DC transfer
                        sweep, ±0.2 V for the ladder cells and ±0.1 V for the IF amplifier
gout, cout              admittance of each output at 3 MHz, outputs driven in opposition
                        with the inputs held (a second copy of the cell)
cin                     admittance of each input at 3 MHz, outputs held
eps                     ``.noise`` density of the current in the output short at 1 MHz,
                        divided by 4kT·gm
test-mode cell load     input admittance of ``etalif_testosc`` at 3 MHz with test low
======================  =================================================================

The IF amplifier clips near 0.12 V of differential input (its output current
saturates at M4's 92 uA), so its cubic is fitted over ±0.1 V, which is the
two-tone peak at 50 mV per tone. The ladder cells are close to cubic up to
0.4 V. Their ``g3`` grows by 10 to 20 % from a ±0.1 V to a ±0.4 V span.

The model channel contains the IF amplifier, the nine ladder cells in the
ladder's connections, the MIM capacitors above, the wire-load estimates that
the ladder and the L4 gyrator carry outside the cells (140 fF on each side of
X4, 60 fF on nodes 3 and 5 from the gyrator, 80 fF more on node 5), the
test-mode cell's input and the 0.3 pF output load. The source is the channel
fixture's floating EMF behind 2 x 200 ohm.

Fitted parameters
-----------------

Every value below was printed by the ``model`` bench in the ``.ci/run`` on a
clean clone of commit 887a9dc, with the cells' schematics in the block runs.
Capacitances are per side.

============================  ==========  ==========  ==========
parameter                     tt          ss          ff
============================  ==========  ==========  ==========
trimmed code                  7           15          1
L2 gm1 on node 1, gm (uS)     96.03       110.83      86.35
L2 gm1 on node 3, gm (uS)     96.19       110.85      86.57
L2 gm2 (both), gm (uS)        103.98      119.92      93.48
L4 gm1 on node 3, gm (uS)     119.44      137.93      107.15
L4 gm1 on node 5, gm (uS)     119.47      138.10      107.13
L4 gm2 (both), gm (uS)        83.75       96.39       75.50
termination, gm (uS)          99.99       115.39      89.90
IF amplifier, gm (uS)         642.9       657.7       658.2
ladder cells, g3 (uA/V³)      -3.2 to     -4.5 to     -2.4 to
                              -10.0       -14.4       -7.2
IF amplifier, g3 (uA/V³)      -97         -58         -168
ladder cells, gout (uS)       1.05 to     1.17 to     0.98 to
                              1.49        1.67        1.39
IF amplifier, gout (uS)       102.3       93.4        115.0
ladder cells, cin (fF)        520 to 555  498 to 541  548 to 577
ladder cells, cout (fF)       696 to 731  754 to 788  642 to 673
IF amplifier, cin (fF)        2291        2227        2375
IF amplifier, cout (fF)       103         110         99
ladder cells, eps             3.11 to     3.12 to     3.12 to
                              4.01        4.05        4.01
IF amplifier, eps             4.49        5.02        4.20
test-mode cell input (fF)     68          69          70
============================  ==========  ==========  ==========

The largest ``g3`` of the ladder belongs to the cells with the smallest tail
for their Gm (L2 gm1 on node 1, L4 gm1 on node 5 and the termination, -10.0,
-9.8 and -8.2 uA/V³ at tt). The DC slope of the transfer fit agrees with the
AC ``gm`` within 0.01 % for the ladder cells and within 0.21 % for the IF
amplifier. The excess phase at 1 MHz, which the model leaves out, is 0.09 to
0.24 degrees in the ladder cells and 2.2 to 2.7 degrees in the IF amplifier.
The IF amplifier's gm follows half of each trim step, so it is about the same
at every corner's code.

Results
-------

The edge is compared with the transistor channel's AC response at the same
corner and code, on the extraction of the drawn L2 core. At tt, the search's
own run at 27 C and 1.8 V is that response. The noise is input-referred at
1 MHz with the source resistors silent, as in the ``trim`` bench, and the band
noise is the output noise from 1 to 3 MHz, a 2 MHz band around the tones and
their products.

=====================================  ========  ========  ========  ===========
figure                                 tt        ss        ff        limit
=====================================  ========  ========  ========  ===========
transistor edge (MHz)                  2.9551    3.0980    2.9546
model edge (MHz)                       2.9903    3.1623    2.9562
edge error, ``edge_error_pct`` (%)     1.19      2.07      0.06      at most 3
model noise at 1 MHz (nV/rtHz)         15.92     13.89     17.64
output noise in the band (uV rms)      69.4      59.1      78.7
peak SFDR in 2 MHz, ``sfdr_db`` (dB)   58.3      59.0      58.0      56, stretch
=====================================  ========  ========  ========  ===========

The model's edge is high at every corner, and the error grows with the code
(0.06 % at code 1, 1.19 % at code 7 and 2.07 % at code 15). The IF
amplifier's excess phase moves it the same way: with 1 um gates on its mirror
slices the amplifier's phase at ss and code 15 was -4.0 degrees and the error
3.79 %, against -2.7 degrees and 2.12 % with the 4 um gates (2.07 % now).
Before the core
was drawn, with the schematic core and without the wiring capacitors above,
the same bench gave 0.013, 0.19 and 0.57 % at codes 7, 14 and 0. The code and
the corner change together in these runs. One explanation is capacitance in
the extracted transconductors that scales with the enabled slices and that
the schematic block runs do not see. We have not checked this against a block
run of the extracted cells.

The model's noise agrees with the transistor channel's ``trim`` figures of
the same run (15.97, 14.08 and 17.65 nV/rtHz at the test-mode codes 7, 14 and
1, against the model's 15.92, 13.89 and 17.64 at the AC search's codes 7, 15
and 1). The peak SFDR is taken
from a two-tone sweep of 5, 10, 20, 40 and 80 mV per tone at 1.9 and 2.1 MHz.
The level at which the larger product's power equals the band noise is found
by interpolating both curves on log axes, and it lies between 20 and 40 mV at
every corner. The SFDR is the tone over the product at that level. The
model's products are lower than the transistors' (see Records), so this
figure is optimistic.

Records
-------

Two sweeps are too long for CI and run on the model with make targets, at tt
and the trimmed code. Both ran over commit b3b0510, before the IF amplifier's
trim slices and the ladder's load lengths, and have not been run since.

``make model-im3`` sweeps the two-tone level from 5 to 100 mV per tone on the
model and runs the transistor channel's two-tone test (the ``im3`` bench's
run) at 20, 30 and 50 mV, with the drawn core extracted. It took 4.8
CPU-minutes, most of them in the three transistor runs. On the model the
third-order products rise 12.2 to 12.3 dB per doubling up to 80 mV, and the
input intercept is 0.81 V per tone at the source (-1.8 dBV).

===============  =====  =====  =====  =====  =====  =====  =====  =====  =====
mV per tone      5      10     20     30     40     50     60     80     100
model (dBc)      -88.4  -76.2  -63.9  -56.7  -51.7  -47.8  -44.6  -39.5  -35.4
transistors                    -60.4  -53.1         -43.0
===============  =====  =====  =====  =====  =====  =====  =====  =====  =====

The transistor channel's products lie 3.4 dB above the model's at 20 mV,
3.7 dB at 30 mV and 4.8 dB at 50 mV. Because the gap holds at the lowest
level, the model misses a third-order source rather than only a higher-order
one. The cubic is fitted with each cell's outputs held at vcm, so distortion
that comes from the output swing (the loads and the common-mode loop) is not
in it, and the IF amplifier's curvature grows toward its clipping at 0.12 V
faster than a cubic fitted over ±0.1 V. We have not run these apart.

The model's SFDR is therefore optimistic. The SFDR falls by a third of any
rise of the products, so a gap of 3.5 dB at the crossing lowers it by about
1.2 dB, to about 56.8 dB at tt. At ff the README gives -38.1 dBc at 50 mV on
transistors (``im3`` bench, schematic core) against about -47 dBc interpolated
on the model, so there the figure on transistors may fall below 56 dB. The IM3 rows stay on
transistors.

``make model-temperature`` refits the model at every 5 C from -40 to 85 C
with the code held at its 27 C value and prints the model's edge.

The run took 15.9 CPU-minutes on tt at 1.8 V, with the drawn core extracted
in the code search. At code 7 the model's edge falls from 3.088 MHz at -40 C
to 2.877 MHz at 85 C, on average 1.7 kHz per degree (-564 ppm/C
against the edge at 25 C). The slope steepens from 1.2 kHz per degree at
the cold end to 2.2 kHz per degree at the hot end, with no step. Both
ends lie within the 2.76 to 3.24 MHz of the edge rows, and the model reads
about 1.2 % high at tt (see Results).

=====  =========  =====  =========  =====  =========
C      edge MHz   C      edge MHz   C      edge MHz
=====  =========  =====  =========  =====  =========
-40    3.0884     5      3.0275     50     2.9495
-35    3.0826     10     3.0192     55     2.9405
-30    3.0766     15     3.0107     60     2.9312
-25    3.0705     20     3.0022     65     2.9204
-20    3.0642     25     2.9936     70     2.9096
-15    3.0578     30     2.9849     75     2.8988
-10    3.0513     35     2.9761     80     2.8881
-5     3.0439     40     2.9673     85     2.8774
0      3.0358     45     2.9584
=====  =========  =====  =========  =====  =========

Planted fault
-------------

``tests/faults/ladder_degeneration_halved.patch`` halves ``lresa`` of the L4
gyrator in ``spice/etalif_ladder.sp``, the degeneration of L4 gm1 on node 3.
The model keeps the sizing deck's value, so the ``model_edge`` row must fail.
On a patched copy, ``signoff sim signoff/etalif.toml model --corner tt`` trims
the transistor channel to code 4, where its edge is 3.058 MHz and the model's
is 2.669 MHz, an error of 12.7 %.

