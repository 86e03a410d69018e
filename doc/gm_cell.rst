Transconductor cell
===================

``etalif_gm`` is the transconductor used nine times in the ladder. It is an NMOS
differential pair with one tail per side and a res_high_po resistor between the
two sources, loaded by PMOS devices whose gates share the line ``lg``. A positive
v(inp) - v(inn) drives current out of ``outp`` and into ``outn``, because the drain
of the inp device is ``outn``.

The cell is cut into a core of 25 units and four slices of 1, 2, 4 and 8 units.
Every slice is a scaled copy with its own pair, tails, resistor and loads. The
bias block turns a slice on by driving its tail gate line ``vbsk`` to ``vbn`` and
off by pulling it to ``vss``, so no switch sits in the signal path. Gm then
follows (25 + code)/32 at a fixed overdrive and a fixed ratio of peak signal to
tail current. The loads of a disabled slice stay on ``lg`` and the common-mode
loop shares the tail current among all 40 units of load.

Common-mode loop
----------------

Two NMOS pairs compare ``outp`` and ``outn`` with ``vcm``. Their drains go to
wide PMOS diodes that run in weak inversion, which keeps the drains near 0.6 V
at ss where the pair sources sit near 0.44 V. The sense current is mirrored 1:1
into ``cmo``, and an NMOS sink from ``vbn`` pulls 3.3 uA out of the same node.
The difference (0.9 uA) flows in the PMOS diode on ``cmo``, which is sized at
the load current density of code 7. The parent ties ``cmo`` to ``lg``, and the
two ports exist so that a testbench can break the loop there.

- The amplifier gain is about 3, chosen so that the loop's DC transconductance
  is 2.0 mS per side with load gm near 0.65 mS per side. A 10 mV offset between
  the two loops on a shared node then moves about 10 uA of load current.
- A 0.5 pF MIM capacitor runs from each output to ``lg`` and carries the loop
  at high frequency. Its differential share is 0.25 pF per cell, which the
  ladder must subtract.
- The amplifier draws 8.2 uA, and all of it is mirrored from ``vbn``. With every
  bias line at ``vss`` the diode on ``cmo`` carries nothing, so ``lg`` rises
  and the loads turn off with the tails.

Ports and parameters
--------------------

==========  =========  ==================================================
Port        Direction  Function
==========  =========  ==================================================
vdd, vss    in         supply, 1.7 to 1.9 V
inp, inn    in         differential input, common mode 1.20 V
outp, outn  inout      differential output, held at ``vcm`` by the loop
vcm         in         common-mode reference, 1.20 V
vbn         in         gate of the 5 uA reference diode (nfet W=5 L=2)
vbs0..vbs3  in         tail gates of the 1, 2, 4 and 8 unit slices
cmo         out        common-mode amplifier output (diode node)
lg          in         gate line of every load
==========  =========  ==================================================

=========  =======  ======================================================
Parameter  Default  Meaning
=========  =======  ======================================================
gm         143u     differential Gm with 32 units on (code 7)
itail      62u      tail current per side with 32 units on
=========  =======  ======================================================

Sizes
-----

Every device of the signal path is drawn with one finger per unit, so the slices
scale exactly. The per-unit current is ``itail/32``.

=============  ======  ==========================================================
Device         L (um)  Width per unit finger
=============  ======  ==========================================================
pair (Min)     1       itail/32 over the current density at gm/Id = 6 gm/itail
tail (Mtail)   2       1.136 um per uA of itail/32
load (Mload)   2       itail/32 over 0.6 uA/um
=============  ======  ==========================================================

Each slice's degeneration resistor (res_high_po, W = 1 um) is 0.566/gm at 32
units, scaled by 32/units. Its length is R/324.8 Ω - 1.17 um, a fit of the
kit's model at tt that includes the head resistance.

- The pair width comes from a fit of ln(current density) against gm/Id for
  fingers near 0.85 um at the operating source voltage. The pair runs at 6 gm, and
  (gm + gmb)·Rs/2 is 2.0 for the default cell. The BSIM V_DSAT of the pair is
  0.12 V at tt.
- Rs includes the body effect, which adds 19 % to gm at the source. The first
  cut left out the body effect and the tail error below, and its Gm came out
  16 % low.
- The tails mirror the W=5 um reference, and fingers of 1.75 to 2.85 um carry
  12 % less current per um than the reference, so their width is scaled by 1.136.
- The loads run at 0.6 uA/um at code 15 and 0.48 uA/um at code 7, where their
  V_DSAT is 0.15 V at tt.
- Wire loads are estimated at 30 fF on ``outp``, ``outn`` and ``lg`` and at 5 fF
  (10 fF for the core and slice 8) on each source node.

The cell has 41 MOSFETs, 5 res_high_po resistors and 2 MIM capacitors. At code 7
and tt it draws 132 uA (0.24 mW at 1.8 V).

Measured figures
----------------

All figures are from the schematic with junction areas and wire loads. ss is
1.7 V and -40 °C, ff is 1.9 V and 85 °C. The ss and ff runs use the same deck
with the corner of the ``.lib`` line, ``.temp`` and ``supply`` changed.

Gm against code at tt, from ``benches/blocks/gm_gain.sp``:

==========  ===========  ===========  ============  =====================  =========
gm / itail  Code 0 (uS)  Code 7 (uS)  Code 15 (uS)  Code 7 / target        Tail (uA)
==========  ===========  ===========  ============  =====================  =========
137u / 56u  107.2        137.2        171.5         1.0016                 55.5
137u / 73u  106.6        136.4        170.5         0.9956                 72.7
149u / 77u  116.0        148.5        185.6         0.9965                 76.9
171u / 91u  133.8        171.2        214.0         1.0012                 92.6
171u / 74u  134.4        172.1        215.1         1.0063                 74.1
120u / 67u  93.3         119.4        149.2         0.9947                 66.5
143u / 62u  111.8        143.0        178.8         1.0003                 61.6
==========  ===========  ===========  ============  =====================  =========

Gm at codes 0 and 15 follows (25 + code)/32 within 0.002 % in every cell, since
the slices are exact copies on schematic. Mismatch and layout will set the real
step error.

Two tones at 1.9 and 2.1 MHz into 7 kΩ, cell 143u/62u at code 7, from
``benches/blocks/gm_im3.sp``. The deck runs the stated level of 0.20 V peak
differential per tone and also 0.155 V per tone, which gives the 0.31 V two-tone
peak of node 5 in the ladder:

==================================  ======  ======  ======
Figure                              tt      ss      ff
==================================  ======  ======  ======
IM3 at 0.20 V per tone (dBc)        -35.3   -32.4   -37.1
peak-to-tail at 0.20 V per tone     0.84    0.87    0.81
IM3 at 0.155 V per tone (dBc)       -41.2   -38.8   -42.7
peak-to-tail at 0.155 V per tone    0.68    0.71    0.65
tail V_DS - V_DSAT at peaks (mV)    223     206     240
load V_DS - V_DSAT at peaks (mV)    276     197     362
==================================  ======  ======  ======

Common-mode loop with 1 pF per output and a second cell on the same nodes
(wired as a termination), from ``benches/blocks/gm_cmfb.sp``:

==================================  ======  ======  ======
Figure                              tt      ss      ff
==================================  ======  ======  ======
phase margin (deg)                  70.2    70.5    70.6
unity-gain frequency (MHz)          3.65    3.93    3.40
DC loop gain (dB)                   53.6    53.0    53.7
amplifier gain                      3.03    2.86    3.05
loop transconductance (mS)          1.98    2.13    1.83
output common-mode error (mV)       -4.4    -4.8    -4.4
pair V_DS - V_DSAT (mV)             655     723     596
tail V_DS - V_DSAT (mV)             301     278     321
load V_DS - V_DSAT (mV)             444     368     527
amplifier V_DS - V_DSAT (mV)        263     96      407
==================================  ======  ======  ======

The deck ties ``cmo`` and ``lg`` of both cells together and breaks them once,
because every loop on the node must be opened to see the node's loop gain.
Measured on one cell while the other keeps its loop closed, the loop gain never
exceeds -0.04 dB, since the closed loop already holds the node at about 2 mS.
That figure is printed as ``cmfb_one_loop_max_db`` and has no crossover. With
1 pF instead of 0.5 pF per output the margin was 79 deg at 2 MHz, and a lone cell
with 0.5 pF gave 67 deg.

Design failures
---------------

- The first amplifier drove ``cmo`` straight from the drains of the ``vcm``
  devices. At ss ``lg`` sits at 0.44 V while the pair sources sit near 0.41 V,
  so those devices were in triode, the gain fell from 2.9 to 1.0 and the output
  common mode came out 32 mV low. Raising the pair's V_GS with L = 4 did not
  help, since the condition is V_T > 1.2 V - V(lg) whatever the overdrive. The
  fix folds the sense current through the weak-inversion PMOS diodes and the
  mirror described above.
- IM3 is worse than the square-law estimate. At the ladder level (peak-to-tail
  0.68) the cell gives -41 dBc at tt, while a hand estimate for a square-law
  pair with a loop gain of 2 gives about -48 dBc. With the outputs held at ``vcm`` the figure is the
  same, so the pair and not the loads sets it. Running the pair at 4.5 gm and
  8 gm (instead of 6 gm) moved IM3 by less than 1 dB. The channel budget of
  -45 dBc should be checked against these cell figures, and a larger ratio of
  tail to peak current is the lever we have.

Not yet covered: mismatch, noise and the excess-noise factor, the loop at codes
0 and 15, the split of load current between two loops with an offset, and Gm at
ss and ff.
