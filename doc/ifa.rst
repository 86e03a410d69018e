IF amplifier
============

Design
------

``etalif_ifa`` is a pseudo-differential transconductor built from two flipped
voltage followers. In each half the follower M1 carries a constant 68 uA from
the PMOS source M2. M3 sinks whatever current the follower source needs, so
the signal current through R1, which floats between the two follower sources
``xp`` and ``xn``, appears in M3 and is mirrored by 2 in M4 into the output.
A positive ``v(inp) - v(inn)`` drives current out of ``outp`` into the load.

R2 (7.0 kohm differential, two 3.5 kohm halves) sits across the outputs inside
the cell. It is the ladder's source termination, so ``outp``/``outn`` is
ladder node 1. Its centre tap ``ctap`` is the common-mode sense. The inputs are
biased to ``vcmi`` through 2 x 100 kohm, so a floating mixer settles there.

The output bias is split. M5 (about 123 uA per side) is a fixed mirror of the
in-cell PMOS bias line ``pbias``, which is made from ``vbn``. M14 (about 17 uA
per side, gates on ``cmi``) is the part that the common-mode loop moves.

The common-mode amplifier is folded. The NMOS pair M9A/M9B compares ``ctap``
with ``vcm`` and feeds the NMOS diodes M12A/M12B, which are topped by fixed
PMOS sources M13A/M13B. M11 mirrors M12A into the PMOS diode M10, whose gate is
``cmo``. The parent ties ``cmo`` to ``cmi``, and the buffer loops are closed by
tying ``fbpo`` to ``fbpi`` and ``fbno`` to ``fbni``. The loop-break ports exist
so that a testbench can open each loop.

Ports
-----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V
   * - inp, inn
     - in
     - IF input, biased to vcmi inside
   * - outp, outn
     - out
     - ladder node 1, common mode vcm
   * - vcmi
     - in
     - input bias, 1.10 V
   * - vcm
     - in
     - output common-mode reference, 1.20 V
   * - vbn
     - in
     - bias mirror gate line (5 uA in W=5 um, L=2 um)
   * - cmo
     - out
     - common-mode amplifier output (tie to cmi)
   * - cmi
     - in
     - gates of the common-mode output sources M14P/M14N
   * - fbpo, fbno
     - out
     - follower drains (tie to fbpi, fbni)
   * - fbpi, fbni
     - in
     - gates of M3 and M4 in each half

Sizes
-----

.. list-table::
   :header-rows: 1

   * - device
     - W/L (um), fingers
     - bias at tt
     - note
   * - M1P, M1N
     - 240/1.5, 24
     - 68 uA
     - wide for gm and 1/f noise
   * - M3P, M3N
     - 20/3, 4
     - 68 uA
     - V_eff set by headroom at xp at ss and at M1 at ff
   * - M4P, M4N
     - 40/3, 8
     - 140 uA
     - the 5 um finger of M3, twice as many
   * - M2P, M2N
     - 37.4/2, 8
     - 68 uA
     - V_eff 0.29 V
   * - M5P, M5N
     - 70.1/2, 12
     - 123 uA
     - fixed output source
   * - M14P, M14N
     - 8/1, 2
     - 17 uA
     - common-mode output source
   * - M6, M7
     - 10/2 and 5.5/2
     - 10 uA
     - pbias line
   * - M8, M9A, M9B
     - 10/2, 8/1
     - 10 uA tail
     - common-mode pair
   * - M12A, M12B, M13A, M13B
     - 1/1, 5.5/2
     - 5 uA, 10 uA
     - folded loads
   * - M11, M10
     - 2/1, 4/1
     - 9 uA
     - into the cmo diode
   * - R1
     - 1.41 x 6.6
     - 1.8 kohm
     - see below
   * - R2P, R2N
     - 1.41 x 13.98
     - 3.5 kohm each
     -
   * - RBP, RBN
     - 0.35 x 99.5
     - 100 kohm each
     -

The cell holds 23 MOSFETs (13 nfet_01v8, 10 pfet_01v8), 5 res_high_po
resistors and 8 wire load estimates (10 to 20 fF) on the long gate and output
lines.

Block results
-------------

All figures come from the schematic netlist with junction areas and the wire
load estimates. The decks are in ``benches/blocks`` and are written for tt.
For ss and ff we change the ``.lib`` section, ``.temp`` and ``supply``, and
include the kit's high or low resistor and capacitor parameter files after the
``.lib`` line.

.. list-table::
   :header-rows: 1

   * - figure
     - deck
     - tt
     - ss
     - ff
   * - gain from the source EMF at 1 MHz (dB)
     - ifa_ac.sp
     - 16.11
     - 16.08
     - 16.09
   * - -3 dB bandwidth (MHz)
     - ifa_ac.sp
     - 43.7
     - 54.2
     - 35.9
   * - idle supply current (mA)
     - ifa_ac.sp
     - 0.454
     - 0.446
     - 0.457
   * - output common mode (V)
     - ifa_ac.sp
     - 1.207
     - 1.196
     - 1.217
   * - input-referred noise at 1 MHz (nV/rtHz)
     - ifa_noise.sp
     - 15.8
     - 15.6
     - 15.9
   * - buffer loop: DC gain (dB), unity gain (MHz), phase margin (deg)
     - ifa_loops.sp
     - 34.6, 34.9, 76.3
     - 37.0, 44.2, 73.3
     - 31.8, 28.5, 78.8
   * - common-mode loop: DC gain (dB), unity gain (MHz), phase margin (deg)
     - ifa_loops.sp
     - 25.5, 39.8, 57.7
     - 24.9, 44.0, 58.0
     - 25.5, 35.7, 58.0
   * - smallest V_DS - V_DSAT, follower stack (V)
     - ifa_headroom.sp
     - 0.164
     - 0.165
     - 0.165
   * - smallest V_DS - V_DSAT, output stack (V)
     - ifa_headroom.sp
     - 0.310
     - 0.258
     - 0.372
   * - smallest V_DS - V_DSAT, common-mode amplifier (V)
     - ifa_headroom.sp
     - 0.226
     - 0.322
     - 0.110
   * - smallest V_DS - V_DSAT, cmo mirror and pbias (V)
     - ifa_headroom.sp
     - 0.374, 0.334
     - 0.196, 0.181
     - 0.553, 0.487
   * - IM3 at 1.9/2.1 MHz, 50 mV per tone (dBc)
     - ifa_im3.sp
     - -58.5
     - -62.0
     - -56.6

The ac and noise decks drive the cell from 2 x 200 ohm and load each output
with 0.3 pF. The loop deck loads the outputs as the channel does, with C1
(4.68 pF, floating) and 0.5 pF per side for two transconductors. It uses
Middlebrook's double injection, which needs no assumption about the impedances
at the break. The IM3 deck loads the outputs with 7 kohm differential, which is
what the ladder presents in its passband, and takes the tones and products from
a 10 us window that holds whole periods of all of them. Halving the tones moves
IM3 from -58.5 to -72.3 dBc at tt, so the figure is not a numerical floor.

Noise
-----

The noise is above the 11.1 nV/rtHz that the noise budget of ETALIF architecture (Budgets) gives for the amplifier. At tt and 1 MHz
the input-referred parts are:

.. list-table::
   :header-rows: 1

   * - source
     - nV/rtHz
     - plan
   * - R1 (body and heads)
     - 6.5
     - 6.0
   * - followers M1 and their sources M2
     - 10.0
     - 5.6
   * - M3, M4 and the output sources M5
     - 10.1
     - 7.4
   * - total
     - 15.8
     - 11.1

Each device is still partly in 1/f noise at 1 MHz (M1 2.6, M3 3.5 and M4
2.8 nV/rtHz of 1/f each). The noise current of M3 reaches the output exactly
as the signal current through R1 does, so it is referred by R1 and cannot be
reduced by the mirror ratio. M2's noise is referred through the gm of M1.
With the ladder's 9.4 nV/rtHz this gives about 18.4 nV/rtHz for the channel
at 27 C, which is over the specification's 18 nV/rtHz limit. Ways forward are
more follower current, a separate L = 4 um bias for M2 at a larger V_eff, and
more gate area for M3 and M4 at the cost of buffer loop bandwidth.

Design notes
------------

- The follower passes only 0.82 of its input to ``xp`` because the body of M1
  sits at vss. With R1 = 2.2 kohm the first cut had Gm = 0.74 mS and a gain of
  14.6 dB. R1 is 1.8 kohm, which restores Gm to 0.90 mS (16.1 dB into R2).
- A common-mode amplifier whose NMOS pair drives a PMOS diode has no headroom
  at ss. The PMOS diode sits at 0.46 V while the pair's source is at 0.43 V.
  The folded amplifier puts the pair's drains on NMOS diodes at 0.73 to
  0.84 V, and the smallest margin is now 0.11 V at ff.
- The common-mode loop moves only M14. Its unity-gain frequency is the loop
  transconductance over about 0.6 pF per side, and the mirror pole at ``cmo``
  falls as the devices it drives grow. By hand estimate a loop on the whole
  output source would put that pole near 10 MHz, far below the unity-gain
  frequency. The loop gain of 25 dB holds the output common mode within 17 mV
  of vcm across corners.
- At ff an earlier cut gave IM3 = -47 dBc, with the smallest follower margin
  on M1 (0.18 V at the operating point). At the signal peaks ``fbpo`` falls
  with M3's current while ``xp`` rises, so M1 nears triode. A narrower M3
  (W 36 to 20 um at L = 3 um) raises ``fbpo``, lifts M1's margin at ff to
  0.27 V and gives -56.6 dBc.
- Every bench copy needs its own ``vbn`` reference. When four copies in the
  loop deck shared one diode, the common-mode loop gain showed a false pole at
  25 kHz.
- The idle current is 0.454 mA against the 0.43 mA of the power budget. The folded
  common-mode amplifier, its cmo mirror and the pbias line take 39 uA.

Not yet run: mismatch samples, the supply corners apart from those of the
three process corners, and a transient start-up from a supply ramp.
