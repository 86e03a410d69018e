IF amplifier
============

Design
------

``etalif_ifa`` is a pseudo-differential transconductor built from two flipped
voltage followers. In each half the follower M1 carries a constant 115 uA from
the degenerated PMOS source M2. M3 sinks the follower current plus whatever R1
carries, where R1 floats between the two follower sources ``xp`` and ``xn``.
M4 has 8 of M3's 10 fingers and a source resistor of the same drop, so it
mirrors 0.8 of M3's current into the output and Gm = 0.8 A/R1 with A the
follower gain. A positive ``v(inp) - v(inn)`` lowers the current in M3P, so
``outp`` sources current into the load.

The 0.8 mirror is there for noise. Every current source in the follower (M2,
M3 and their resistors) reaches the output scaled by the mirror, and R1 is
0.8 times what a 1:1 mirror would need, so R1's noise and the follower's fall
together. The price is follower current: the output stage keeps its own
current, and the follower carries 1.25 times more for the same peak ratio.
We set the ratio of R1's peak current to the follower bias at 0.68 at tt
(0.77 at ss) to stay within 0.85 mW.

R2 (10 kohm differential, two 5 kohm halves) sits across the outputs inside the
cell. It is the ladder's source termination, so ``outp``/``outn`` is ladder
node 1. Its centre tap ``ctap`` is the common-mode sense. The inputs are biased
to ``vcmi`` through 2 x 100 kohm, so a floating mixer settles there. The cell
needs ``vcmi`` = 1.16 V (see Headroom).

The gain is set for +10 dB from the source EMF to the ladder output, which
needs Gm x Rt/2 = 3.16 with Rt = 10 kohm. Into R2 alone that is 16.0 dB. The
body of M1 is at vss, so A is about 0.82 and R1 is 1.04 kohm.

The output is biased by M5 (eight fingers of M7, 84 uA, with the matching
degeneration), and M14 supplies the rest of M4's 92 uA (about 10 uA). Only
M14 is moved by the common-mode loop. M2, M5 and the PMOS sources of the
common-mode amplifier mirror the diode M7, which takes 10.5 uA from ``vbn``
through M6. Every PMOS with a source resistor has its body on its own source.
M3 and M4 keep their bodies at vss.

The common-mode amplifier is folded. The NMOS pair M9A/M9B compares ``ctap``
with ``vcm`` and feeds the NMOS diodes M12A/M12B, which are topped by the
PMOS sources M13A/M13B. M11 mirrors M12A into the PMOS diode M10, whose gate
is ``cmo``. The parent ties ``cmo`` to ``cmi`` and closes the buffer loops by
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
     - input bias, 1.16 V
   * - vcm
     - in
     - output common-mode reference, 1.20 V
   * - vbn
     - in
     - gate of the 5 uA reference diode (nfet W=4 L=4)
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

The bias column is the operating point at tt with ``vbn`` and ``vcm`` from
``etalif_bias`` and ``vcmi`` at 1.16 V.

.. list-table::
   :header-rows: 1

   * - device
     - W/L (um), fingers
     - bias at tt
     - note
   * - M1P, M1N
     - 640/1, 64
     - 115 uA
     - weak inversion (gm 2.6 mS), area for 1/f noise
   * - M2P, M2N
     - 99/1, 11
     - 115 uA
     - with RS2 (1.09 kohm, 0.12 V)
   * - M3P, M3N
     - 60/4, 10
     - 115 uA
     - with RS3 (0.30 kohm, 35 mV), V_DSAT 0.22 V
   * - M4P, M4N
     - 48/4, 8
     - 94 uA
     - 0.8 of M3, with RS4 (0.37 kohm, 35 mV)
   * - M5P, M5N
     - 72/1, 8
     - 83 uA
     - with RS5 (1.5 kohm, 0.12 V)
   * - M14P, M14N
     - 10/2
     - 11 uA
     - common-mode output source
   * - M6, M7
     - 8.4/4, 2 and 9/1
     - 10.5 uA
     - pbias line, RS7 12 kohm
   * - M8, M9A, M9B
     - 8/4, 2 and 8/1, 2
     - 10 uA tail
     - common-mode pair
   * - M13A, M13B
     - 9/1
     - 10.5 uA
     - copies of M7, RS13 12 kohm
   * - M12A, M12B
     - 1/1
     - 5.6 uA
     - folded loads
   * - M11, M10
     - 2/1, 2 and 10/2
     - 11 uA
     - into the cmo diode
   * - R1
     - 2.85 x 7.8
     - 1.04 kohm
     -
   * - RS3P, RS3N / RS4P, RS4N
     - 3.56 x 2.06 / 2.85 x 2.06
     - 0.30 / 0.37 kohm
     - widths in the mirror's ratio
   * - R2P, R2N
     - 1.41 x 20.5
     - 5.0 kohm each
     -
   * - RBP, RBN
     - 0.35 x 99.5
     - 100 kohm each
     -

The cell holds 23 MOSFETs (13 nfet_01v8, 10 pfet_01v8), 16 res_high_po
resistors and 8 wire load estimates (10 to 20 fF) on the long gate, follower
source and output lines.

Block results
-------------

All figures come from the schematic netlist with junction areas and the wire
load estimates. Each deck in ``benches/blocks`` runs at a corner with
``python3 -m etalif.blocks benches/blocks/DECK.sp --corner C``. Every deck
takes ``vbn`` and ``vcm`` from an instance of ``etalif_bias`` (code 7, test
low, nothing else on its reference) and checks the reference current, which
is 5.02, 4.08 and 6.36 uA at tt, ss and ff. The table below was run with
``vcmi`` from an ideal 1.16 V source, before the bias block's ``vcmi`` was
moved to 1.16 V. The decks now take ``vcmi`` from the bias block (1.164 V at
tt), and a rerun of all five at tt gave the same figures within 3 mV of
margin and 0.1 dB (noise 11.49 nV/rtHz, IM3 -57.8 dBc, M1 and M3 margins
0.097 and 0.104 V). ss and ff were not rerun.

.. list-table::
   :header-rows: 1

   * - figure
     - target
     - deck
     - tt
     - ss
     - ff
   * - gain into R2 at 1 MHz (dB)
     - 16.0
     - ifa_ac
     - 15.99
     - 15.96
     - 16.01
   * - -3 dB bandwidth (MHz)
     -
     - ifa_ac
     - 33.3
     - 35.0
     - 33.3
   * - idle supply current of the cell (mA)
     -
     - ifa_ac
     - 0.461
     - 0.372
     - 0.586
   * - supply power of the cell (mW)
     - at most 0.85 at tt
     - ifa_ac
     - 0.831
     - 0.633
     - 1.113
   * - output common mode (V)
     - 1.20
     - ifa_ac
     - 1.201
     - 1.205
     - 1.209
   * - input-referred noise at 1 MHz (nV/rtHz)
     - at most 9.5 at tt
     - ifa_noise
     - 11.49
     - 10.79
     - 11.73
   * - buffer loop: DC gain (dB), unity gain (MHz), phase margin (deg)
     - PM at least 45
     - ifa_loops
     - 32.7, 26.8, 76.8
     - 34.4, 28.3, 75.0
     - 30.9, 26.5, 78.0
   * - common-mode loop: DC gain (dB), unity gain (MHz), phase margin (deg)
     - PM at least 45
     - ifa_loops
     - 25.9, 20.4, 59.2
     - 25.8, 19.5, 60.8
     - 25.2, 21.9, 58.4
   * - smallest V_DS - V_DSAT at the peaks, M1 (V)
     - at least 0.05
     - ifa_headroom
     - 0.100
     - 0.173
     - 0.057
   * - smallest V_DS - V_DSAT at the peaks, M3 (V)
     - at least 0.05
     - ifa_headroom
     - 0.101
     - 0.133
     - 0.055
   * - smallest V_DS - V_DSAT at the peaks, output stack (V)
     - at least 0.05
     - ifa_headroom
     - 0.137
     - 0.089
     - 0.170
   * - smallest V_DS - V_DSAT at the peaks, common-mode amplifier (V)
     - at least 0.05
     - ifa_headroom
     - 0.244
     - 0.190
     - 0.173
   * - smallest V_DS - V_DSAT at the peaks, pbias line (V)
     - at least 0.05
     - ifa_headroom
     - 0.307
     - 0.186
     - 0.403
   * - IM3 at 1.9/2.1 MHz, 50 mV per tone (dBc)
     - at most -50
     - ifa_im3
     - -57.9
     - -55.7
     - -58.7
   * - peak R1 current over the follower bias at the IM3 test
     -
     - ifa_im3
     - 0.68
     - 0.77
     - 0.60

The ac and noise decks drive the cell from 2 x 200 ohm and load each output
with 0.3 pF. The power is the cell's own, summed over its branches, without
the bias block. The loop deck loads the outputs as the channel does, with C1
(3.28 pF, floating) and 0.5 pF per side for two transconductors, and uses
Middlebrook's double injection, which needs no assumption about the
impedances at the break. The IM3 deck loads the outputs with 10 kohm
differential, which is what the ladder presents in its passband, and takes the
tones and products from a 10 us window that holds whole periods of all of
them.

The headroom deck holds the input at its two-tone peak (0.1 V differential,
both signs) and reads every device at each operating point. Its 11 kohm load
makes the output peak 0.32 to 0.35 V differential, which covers node 1's
0.288 V and the 12 % more at ff. The same deck at 1.7 V and 85 C gives:

.. list-table::
   :header-rows: 1

   * - run
     - M1 (V)
     - M3 (V)
     - output stack (V)
   * - ``--corner ss --temp 85``
     - 0.066
     - 0.090
     - 0.037
   * - ``--corner tt --vdd 1.7 --temp 85``
     - 0.054
     - 0.080
     - 0.027
   * - ``--corner ff --vdd 1.7``
     - 0.051
     - 0.060
     - -0.000
   * - ``--corner ff --vdd 1.7 --temp -40``
     - 0.138
     - 0.123
     - 0.068

The output stack misses at 1.7 V and 85 C (see Headroom).

Noise
-----

The noise still misses its target. At tt and 1 MHz the input-referred
contributors from the noise deck are:

.. list-table::
   :header-rows: 1

   * - device
     - nV/rtHz, each
   * - R1 (body and head)
     - 4.94
   * - M1P, M1N
     - 3.73
   * - M4P, M4N
     - 3.50
   * - M3P, M3N
     - 3.00
   * - RS2P, RS2N
     - 2.16
   * - M2P, M2N
     - 2.05
   * - RS5P, RS5N
     - 1.43
   * - R2P, R2N
     - 1.41
   * - M5P, M5N
     - 1.34
   * - RS4P, RS4N
     - 1.31
   * - RS3P, RS3N
     - 1.15
   * - M14P, M14N
     - 0.91

The bias block adds nothing visible. An earlier sizing gave 12.79 nV/rtHz
at tt both with a testbench reference and with the bias block, because
``vbn`` and ``vcm`` reach both halves alike.

The drain noise of M2, M3 and their resistors reaches the output through the
mirror, and that of M4, M5 and theirs directly. Referred to the input, each
current source gives a noise power proportional to its current over the
voltage it spends on its V_DSAT or its source resistor. R1 and the two
followers alone give 7.1 nV/rtHz. The remaining gap to
9.5 nV/rtHz is M3 and M4, whose degeneration is bounded by the follower's
headroom at ff, and M2 and M5, whose drops are bounded by the pbias line at ss
and the output crest at 1.7 V. The attempts and their limits are kept in the
IF amplifier noise attempts.

Headroom
--------

The follower stack is squeezed from both ends of the swing. At the input's
crest ``xp`` rises while M3P's current, and with it ``fbpo``, falls, which
pushes M1 towards triode. At the trough M3 carries 1.7 to 1.8 times its bias with
its source resistor's drop added and ``xp`` at its lowest. The sum of the two
margins does not depend on ``vcmi``. It falls by about 1.2 times the drop on
RS3 and is smallest at ff, where the bias block also gives 27 % more current
than at tt. ``vcmi`` only moves margin from M1 to M3: at 1.16 V the two share
the ff margin (0.057 and 0.055 V), and at the bias block's earlier 1.10 V M3
would fall below 50 mV at ff.

The output PMOS loses its margin at the output's crest at 1.7 V. With the
output at 1.37 V, M5 has 0.33 V for its source resistor, its V_DSAT and the
50 mV margin, so its degeneration is limited to 0.12 V. It holds at ss
(-40 C), but not at 85 C and 1.7 V, where the threshold is lower and the
bias current higher. This was already so before the noise work.

Design notes
------------

- The body of M1 sits at vss, so M1 needs no isolated p-well. Tying it to its
  source would raise the follower gain to about 0.96, but M1 would lose its
  margin at the input crest at ff (see Design failures).
- M3 and M4 carry source resistors of the same drop, with widths in the 0.8
  ratio of the mirror, so the two follow one law and the mirror stays linear.
  A resistor on M4 alone bends the output at the current peaks.
- The threshold of pfet_01v8 is 1.03 V at tt and 1.15 V at ss at L = 1 um,
  so the PMOS sources can spend little on degeneration. RS2, RS5, RS7 and
  RS13 all drop about 0.12 V.
- M5 is eight fingers of M7, so M14 sources the remaining 10 uA and the
  common-mode loop can move the output both ways. M14 equals M10 at that
  current.

Design failures
---------------

PMOS bias line at ss
  With 0.3 V across each PMOS source resistor, ``pbias`` sat at 0.08 V at ss
  and M6 was in triode. The cause is the 1.05 to 1.16 V threshold of
  pfet_01v8. We tied each degenerated PMOS body to its source, moved the PMOS
  to L = 1 um at lower V_DSAT and cut the drop to 0.12 V, which leaves M6
  0.13 V at ss.

Follower at ff with M1's body on its source
  With the body tied to the source, ``xp`` sat 0.55 V high at ff and M1's
  margin at the input crest fell to 12 mV. IM3 at ff was -48.8 dBc, with the
  follower's own output ``xp - xn`` at -47 dBc. Widening M3 moved the problem
  to M1 alone. Putting M1's body back on vss lowers ``xp`` at every corner, and
  M3 at W/L 12 balances the two margins. R1 went from 1.58 to 1.31 kohm to
  recover the gain.

Long mirror devices
  M3 and M4 at L = 8 um roughly halve their 1/f noise. At W = 100 um (tried
  together with the cascode below) the gate capacitance on ``fbpo`` took the
  amplifier's bandwidth down to 9.7 MHz and IM3 at tt to -50.5 dBc. They are
  back at L = 4 um.

Cascode on M4
  A cascode with its gate on ``vcmi`` was tried to hold M4's drain near M3's.
  At ff M4 lost its margin at the peaks (-8 mV) and IM3 fell from -57 to
  -51 dBc. It was removed.

Common-mode offset
  With M14 equal to M10 the output common mode sat 38 mV low, because M14 must
  carry the 14 uA difference between M4 and M5 and the pair was driven off
  balance to supply it. M14 is now 1.3 times M10, and the output common mode
  is within 10 mV of vcm at every corner.

Not yet run: mismatch samples of the block alone and a transient start-up of
the block from a supply ramp. Every kept deck now takes ``vcmi`` (1.16 V) and
``vcm`` from ``etalif_bias``.
