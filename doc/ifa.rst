IF amplifier
============

Design
------

``etalif_ifa`` is a pseudo-differential transconductor built from two flipped
voltage followers. In each half the follower M1 carries a constant 115 uA from
the degenerated PMOS source M2. M3 sinks the follower current plus whatever R1
carries, where R1 floats between the two follower sources ``xp`` and ``xn``.
M4 mirrors M3 into the output through a source resistor of the same drop. At
trim code 7 it has 64 of M3's 80 unit fingers, so it mirrors 0.8 of M3's
current and Gm = 0.8 A/R1 with A the follower gain. A positive
``v(inp) - v(inn)`` lowers the current in M3P, so ``outp`` sources current
into the load.

The 0.8 mirror is there for noise. Every current source in the follower (M2,
M3 and their resistors) reaches the output scaled by the mirror, and R1 is
0.8 times what a 1:1 mirror would need, so R1's noise and the follower's fall
together. The price is follower current: the output stage keeps its own
current, and the follower carries 1.25 times more for the same peak ratio.
We set the ratio of R1's peak current to the follower bias at 0.68 at tt
(0.78 at ss).

R2 (10 kohm differential, two 5 kohm halves) sits across the outputs inside the
cell. It is the ladder's source termination, so ``outp``/``outn`` is ladder
node 1. Its centre tap ``ctap`` is the common-mode sense. The inputs are biased
to ``vcmi`` through 2 x 100 kohm, so a floating mixer settles there. The cell
needs ``vcmi`` = 1.16 V (see Headroom).

The gain is set for +10 dB from the source EMF to the ladder output, which
needs Gm x Rt/2 = 3.16 with Rt = 10 kohm. Into R2 alone that is 16.0 dB. The
body of M1 is at vss, so A is about 0.82 and R1 is 1.04 kohm.

The output is biased by M5 (8 x M7 at code 7, with the matching degeneration),
and M14 supplies the rest of M4's current (about 11 uA). Only M14 is moved by
the common-mode loop. M5 and the PMOS sources of the common-mode amplifier
mirror the diode M7, which takes 10.5 uA from ``vbn`` through M6. Every PMOS
with a source resistor has its body on its own source. M3 and M4 keep their
bodies at vss.

Follower source line
~~~~~~~~~~~~~~~~~~~~

M2 has a gate line of its own, ``pbias2``, so that RS2 can drop 0.36 V
(3.1 kohm) where the ``pbias`` line allows 0.12 V. A larger drop lowers the
drain noise of M2 and RS2 for the same current. The diode M7B with RS7B
(73.5 kohm, 23.8 x RS2) takes 5 uA from ``vbn`` through M6B, a copy of the
bias block's reference diode. M2 is 22.2 times as wide as M7B, which puts it
at 22.9 times the diode current at tt. M2 runs at a lower V_SD than its diode
and loses more to channel-length modulation at ss and 85 C, which the extra
width partly covers. M2 and M7B are low-threshold devices (pfet_01v8_lvt). With
regular devices ``pbias2`` sat at 0.14 V at ss and -40 C and M6B was at the
edge of triode.

Trim slices
~~~~~~~~~~~

The trim code moves the ladder's load termination but not R2, so a fixed
mirror leaves the trimmed gain 1 to 2 dB apart between ss and ff. The output
mirror therefore follows half of each trim step: M4 is a 57-unit core plus
slices of 1, 2, 4 and 8 units, switched by ``en0`` to ``en3``, and is
(57 + code)/64 of its code-7 size. A slice is switched at its gate only. A
transmission gate ties its gate line to ``fbpi`` (``fbni``) while the slice is
on, and an NMOS pulls the gate to vss while it is off, so no switch carries
signal current. Each slice has its own source resistor of the core's drop.

M3, the M4 core and the M4 slices are all built from one unit finger
(0.75/4). A slice made of a single narrow device follows a different law from
M3, and although the slices carry only 7/64 of M4's current at code 7 the
mirror bends enough to take IM3 at ss from -55.8 to -51.5 dBc.

M5 is sliced the same way, so that its DC current follows M4's and M14 keeps
its share at every code. The M5 slices' gates take ``pbias`` through one
transmission gate per bit, shared by both halves, and are pulled to vdd while
off. M5 carries no signal on its gate, so its slices need only the right DC
current. They are single narrow devices, each with a source resistor longer
than the unit's to cancel the extra current of a narrow pfet, set at tt.
M5, M7 and M13 are 1.5 times as wide as their currents need, for a low
V_DSAT in M5 at the output crest.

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
   * - en0 to en3
     - in
     - slice enables from ``etalif_bias``, high turns on the 1, 2, 4 and 8-unit slices
   * - enb0 to enb3
     - in
     - complements of en0 to en3

Sizes
-----

The bias column is the operating point at tt and code 7 with ``vbn``,
``vcm`` and ``vcmi`` from ``etalif_bias``. A unit of M4 is 0.75/4 and a unit
of M5 is 1.69/1.

.. list-table::
   :header-rows: 1

   * - device
     - W/L (um), fingers
     - bias at tt
     - note
   * - M1P, M1N
     - 960/1, 96
     - 115 uA
     - weak inversion, area for 1/f noise, width for M3's margin at ff
   * - M2P, M2N
     - 99/1, 11, pfet_01v8_lvt
     - 115 uA
     - with RS2 (3.1 kohm, 0.36 V)
   * - M3P, M3N
     - 60/4, 80
     - 115 uA
     - with RS3 (0.30 kohm, 35 mV), V_DSAT 0.24 V
   * - M4P, M4N
     - 42.75/4, 57
     - 84 uA
     - core of 57 units, with RS4 (0.42 kohm, 35 mV)
   * - M4P_S1 to M4P_S8, M4N_S1 to M4N_S8
     - 0.75/4 per unit, 1, 2, 4 and 8 units
     - 10 uA in all at code 7
     - each with a source resistor of 24 kohm per unit
   * - M5P, M5N
     - 96.19/1, 7
     - 74 uA
     - core of 57 units, with RS5 (1.7 kohm, 0.13 V)
   * - M5P_S1 to M5P_S8, M5N_S1 to M5N_S8
     - 1.69, 3.38, 6.75 and 13.5/1
     - 9 uA in all at code 7
     - source resistors 0.35 wide, 129, 56, 24 and 11 um long
   * - M14P, M14N
     - 10/2
     - 11 uA
     - common-mode output source
   * - M6, M7
     - 8.4/4, 2 and 13.5/1
     - 10.5 uA
     - pbias line, RS7 12 kohm
   * - M6B, M7B
     - 4/4 and 4.45/1 (pfet_01v8_lvt)
     - 5.0 uA
     - pbias2 line, RS7B 0.69 x 155 (73.5 kohm)
   * - M8, M9A, M9B
     - 8/4, 2 and 8/1, 2
     - 10 uA tail
     - common-mode pair
   * - M13A, M13B
     - 13.5/1
     - 10.5 uA
     - copies of M7, RS13 12 kohm
   * - M12A, M12B
     - 1/1
     - 5.8 uA
     - folded loads
   * - M11, M10
     - 2/1, 2 and 10/2
     - 11 uA
     - into the cmo diode
   * - slice switches
     - 4/0.15 (M4), 1/0.15 (M5)
     -
     - a transmission gate and a pull device per slice gate line
   * - R1
     - 2.85 x 7.8
     - 1.04 kohm
     -
   * - RS3P, RS3N / RS4P, RS4N
     - 3.56 x 2.06 / 2.54 x 2.06
     - 0.30 / 0.42 kohm
     - widths in the ratio of M3 and the M4 core
   * - R2P, R2N
     - 1.41 x 20.5
     - 5.0 kohm each
     -
   * - RBP, RBN
     - 0.35 x 99.5
     - 100 kohm each
     -

The cell holds 77 MOSFETs (42 nfet_01v8, 32 pfet_01v8, 3 pfet_01v8_lvt), 33
res_high_po resistors and 9 wire load estimates (10 to 20 fF) on the long
gate, follower source and output lines.

Block results
-------------

All figures come from the schematic netlist with junction areas and the wire
load estimates. Each deck in ``benches/blocks`` runs at a corner with
``python3 -m etalif.blocks benches/blocks/DECK.sp --corner C``. Every deck
takes ``vbn``, ``vcm``, ``vcmi`` and the slice enables from an instance of
``etalif_bias`` (code 7, test low, nothing else on its reference) and checks
the reference current, which is 5.02, 4.08 and 6.36 uA at tt, ss and ff. The
table was run on the netlist of commit 7848e3a.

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
     - 15.96
     - 15.94
     - 15.97
   * - -3 dB bandwidth (MHz)
     -
     - ifa_ac
     - 30.3
     - 29.6
     - 32.0
   * - idle supply current of the cell (mA)
     -
     - ifa_ac
     - 0.466
     - 0.371
     - 0.601
   * - supply power of the cell (mW)
     - at most 0.85 at tt
     - ifa_ac
     - 0.839
     - 0.631
     - 1.142
   * - output common mode (V)
     - 1.20
     - ifa_ac
     - 1.194
     - 1.196
     - 1.171
   * - input-referred noise at 1 MHz (nV/rtHz)
     - at most 9.5 at tt
     - ifa_noise
     - 10.77
     - 10.09
     - 11.04
   * - buffer loop: DC gain (dB), unity gain (MHz), phase margin (deg)
     - PM at least 45
     - ifa_loops
     - 30.4, 22.7, 76.0
     - 31.4, 22.7, 75.1
     - 29.2, 24.0, 76.9
   * - common-mode loop: DC gain (dB), unity gain (MHz), phase margin (deg)
     - PM at least 45
     - ifa_loops
     - 25.7, 18.4, 69.9
     - 25.9, 17.5, 70.8
     - 25.0, 19.5, 71.2
   * - smallest V_DS - V_DSAT at the peaks, M1 (V)
     - at least 0.05
     - ifa_headroom
     - 0.113
     - 0.189
     - 0.072
   * - smallest V_DS - V_DSAT at the peaks, M3 (V)
     - at least 0.05
     - ifa_headroom
     - 0.091
     - 0.108
     - 0.056
   * - smallest V_DS - V_DSAT at the peaks, output stack (V)
     - at least 0.05
     - ifa_headroom
     - 0.172
     - 0.121
     - 0.242
   * - smallest V_DS - V_DSAT at the peaks, common-mode amplifier (V)
     - at least 0.05
     - ifa_headroom
     - 0.245
     - 0.204
     - 0.156
   * - smallest V_DS - V_DSAT at the peaks, pbias and pbias2 lines (V)
     - at least 0.05
     - ifa_headroom
     - 0.342
     - 0.213
     - 0.261
   * - IM3 at 1.9/2.1 MHz, 50 mV per tone (dBc)
     - at most -55
     - ifa_im3
     - -57.3
     - -52.7
     - -59.1
   * - peak R1 current over the follower bias at the IM3 test
     -
     - ifa_im3
     - 0.68
     - 0.78
     - 0.59

The ac and noise decks drive the cell from 2 x 200 ohm and load each output
with 0.3 pF. The power is the cell's own, summed over its branches, without
the bias block. The loop deck loads the outputs as the channel does, with C1
(3.28 pF, floating) and 0.5 pF per side for two transconductors, and uses
Middlebrook's double injection, which needs no assumption about the
impedances at the break. The IM3 deck loads the outputs with 10 kohm
differential, which is what the ladder presents in its passband, and takes the
tones and products from a 10 us window that holds whole periods of all of
them. IM3 has least room at ss, where R1's peak is the largest share of the
follower bias.

The headroom deck holds the input at its two-tone peak (0.1 V differential,
both signs) and reads every device at each operating point. Its 11 kohm load
makes the output peak 0.32 to 0.35 V differential, which covers node 1's
0.288 V and the 12 % more at ff. The same deck at 1.7 V gives the figures
below, with those of the cell before the trim slices and the ``pbias2`` line
(commit fd461b9) in brackets. The follower column is the smallest of M1, M2
and M3.

.. list-table::
   :header-rows: 1

   * - run
     - M1 (V)
     - M3 (V)
     - follower (V)
     - output stack (V)
   * - ``--corner ss --temp 85``
     - 0.079 (0.072)
     - 0.080 (0.084)
     - 0.079
     - 0.045 (0.041)
   * - ``--corner tt --vdd 1.7 --temp 85``
     - 0.068 (0.059)
     - 0.076 (0.075)
     - 0.068
     - 0.051 (0.027)
   * - ``--corner ff --vdd 1.7``
     - 0.066 (0.054)
     - 0.062 (0.056)
     - 0.058
     - 0.057 (0.007)
   * - ``--corner ff --vdd 1.7 --temp -40``
     - 0.164
     - 0.102
     - 0.102
     - 0.138

The output stack still misses at ss and 85 C (see Headroom). At ff and 1.7 V
the follower's smallest margin is M2's at the crest of ``fbpo``.

Trim codes
~~~~~~~~~~

A sweep of the enables through the bias block (codes 0, 3, 7, 11 and 15, with
the input at ``vcmi``) gives the ratio of M4's total current to M3's, over
(57 + code)/64, as 0.8182 to 0.8187 at tt, 0.8226 to 0.8233 at ss and 0.8154
to 0.8165 at ff. M14 carries 10.0 to 12.5 uA at tt, 7.6 to 9.2 uA at ss and
14.2 to 18.1 uA at ff, and the output common mode moves from +8 to -21 mV
(tt), +10 to -9 mV (ss) and -7 to -51 mV (ff) between codes 0 and 15. At the
trimmed codes (7, 14 and 1) it is -6, -8 and -10 mV. The sweep is not a kept
deck.

Channel results
---------------

The channel figures come from the ``.ci/run`` on a clean clone of commit
7848e3a, which holds this cell and the ladder's load lengths by driven node
(``doc/gm_cell.rst``). The figures in brackets come from the sign-off run of
commit e06d387, before either change, and those at 85 C from ``signoff sim
signoff/etalif.toml trim --corner tt,ss --samples 0 --at temp=85 --at
vdd=1.7,1.9`` on commit d09e6a5, whose circuit is the same. Every noise figure
is the trim bench's, with the code held from 27 C.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - passband gain at 1 MHz and code 7 (dB), function
     - 9.58 (9.60)
     - 9.54 (9.54)
     - 9.62 (9.64)
   * - supply power of the channel (mW), function
     - 3.979 (3.971)
     -
     -
   * - buffer loop phase margin (deg), stability
     - 76.1 (76.8)
     - 75.1 (75.0)
     - 76.9 (78.0)
   * - node 1 phase margin (deg), stability
     - 122.8 (119.5)
     - 120.6 (117.0)
     - 125.6 (121.9)
   * - IM3 (dBc), im3
     - -42.8 (-43.0)
     - -41.5 (-45.0)
     - -40.9 (-39.4)
   * - IM3 at -40 C (dBc), im3
     - -42.9 (-43.1)
     -
     - -43.5 (-41.7)
   * - IM3 at 1.7 V and 85 C (dBc), im3
     -
     - -42.0 (-44.8)
     - -37.9 (-36.7)
   * - model against transistors, -3 dB edge (%), model
     - 1.26 (1.24)
     - 2.12 (1.98)
     - 0.14 (0.15)
   * - noise at the corner (nV/rtHz), trim
     - 15.91 (16.82)
     - 14.04 (15.83)
     - 17.57 (17.36)
   * - noise at 85 C and 1.7 V (nV/rtHz), trim
     - 17.77 (18.69)
     - 17.71 (19.89)
     - 17.83
   * - noise at 85 C and 1.9 V (nV/rtHz), trim
     - 17.60 (18.57)
     - 17.58 (19.79)
     - 17.57

The IF amplifier's share of the noise power is 46 % (tt), 50 % (ss) and 41 %
(ff) at the corners, and 45 %, 50 % and 40 % at 85 C and 1.7 V. ss gains most
because the slices raise its trimmed gain, and ff loses some because they
lower it, so the ladder's noise counts for more at the input there. IM3 at ss
is 3.5 dB worse than before, because the slices raise the trimmed gain at ss
by about 0.9 dB and the amplifier's own IM3 at ss is -52.7 dBc.

The slices' transmission gates are 4 um wide. With 1 um gates, at ss and
-40 C, where the mirror line sits near 0.84 V, both devices of each gate were
close to cut off, so the slices carried almost no signal at 2 MHz. The
amplifier's output tone in ``ifa_im3`` at ss was 0.9 dB lower and its IM3
-55.2 dBc, its phase at 1 MHz at code 15 was -4.0 deg, and the model bench
missed the transistors' edge by 3.79 % at ss, against 3 %.

Noise
-----

At tt and 1 MHz the input-referred contributors from the noise deck
(``ifa_noise`` on commit 7848e3a) are:

.. list-table::
   :header-rows: 1

   * - device
     - nV/rtHz, each
   * - R1 (body and head)
     - 4.94
   * - M1P, M1N
     - 3.46
   * - M4P, M4N
     - 3.24
   * - M3P, M3N
     - 2.92
   * - RS2P, RS2N
     - 1.75
   * - RS5P, RS5N
     - 1.44
   * - R2P, R2N
     - 1.42
   * - M5P, M5N
     - 1.22
   * - RS4P, RS4N
     - 1.15
   * - RS3P, RS3N
     - 1.07
   * - M2P, M2N
     - 1.00
   * - M14P, M14N
     - 0.92

The bias block adds nothing visible, because ``vbn`` and ``vcm`` reach both
halves alike. The slices are not listed one by one. In the channel they add
about 3 % of the cell's noise power at code 7.

The drain noise of M2, M3 and their resistors reaches the output through the
mirror, and that of M4, M5 and theirs directly. Referred to the input, each
current source gives a noise power proportional to its current over the
voltage it spends on its V_DSAT or its source resistor. The larger drop on
RS2 took M2 and RS2 from 3.0 to 2.0 nV/rtHz each, and the wider M1 took 1/f
noise off the followers. What remains is R1 and the followers, which only
more current would lower, and M3 and M4, whose degeneration is bounded by the
follower's headroom at ff (see Headroom).

Headroom
--------

The follower stack is squeezed from both ends of the swing. At the input's
crest ``xp`` rises while M3P's current, and with it ``fbpo``, falls, which
pushes M1 towards triode. At the trough M3 carries 1.7 to 1.8 times its bias
with its source resistor's drop added and ``xp`` at its lowest, and ``fbpo``
is at its highest, which takes M2's margin. The sum of the M1 and M3 margins
does not depend on ``vcmi`` and falls by about 1.2 times the drop on RS3.
``vcmi`` only moves margin from M1 to M3. M1's width moves it the same way,
because a wider M1 in weak inversion needs less V_GS and lifts ``xp``. M3's
unit fingers cost it about 10 mV of V_DSAT at ff, which the 960 um of M1 give
back. Each volt on RS2 comes out of M2's margin at ``fbpo``'s crest, which is
0.06 V at ff and 1.7 V.

The output PMOS loses its margin at the output's crest at 1.7 V. With the
output at 1.37 V, M5 has 0.33 V for its source resistor, its V_DSAT and the
50 mV margin, so its degeneration is limited to 0.12 V. M5, M7 and M13 are
1.5 times wider than before for a lower V_DSAT. The margin also moves with
the output common mode, which shifts by about 10 mV per uA that M14 must
carry away from its balance. M2 (on ``pbias2``) and M5 (on ``pbias``) do not
track exactly over corners, so M14 carries 8.2 uA at ss and 85 C against
10.0 uA before, and the output sits 26 mV higher than before there. RS5 is
1.5 % longer than the law of M7 asks and M2 carries 1 % more than its ratio
to M7B, both to recentre M14. ss at 85 C still has the smallest output margin
(0.045 V).

Design notes
------------

- The body of M1 sits at vss, so M1 needs no isolated p-well. Tying it to its
  source would raise the follower gain to about 0.96, but M1 loses its margin
  at the input crest (see Design failures).
- M3 and M4 carry source resistors of the same drop, with widths in the ratio
  of the mirror, so the two follow one law and the mirror stays linear. A
  resistor on M4 alone bends the output at the current peaks. Every M4 slice
  has its own resistor of the same drop, so the law holds at every code.
- The threshold of pfet_01v8 is 1.03 V at tt and 1.15 V at ss at L = 1 um,
  so the PMOS sources on ``pbias`` can spend little on degeneration. RS5, RS7
  and RS13 drop about 0.12 V. The low-threshold M2 and M7B let RS2 drop three
  times as much.
- M5 is 8 x M7 at code 7, so M14 sources the remaining 11 uA and the
  common-mode loop can move the output both ways.
- The M5 slice switches are minimum size, because their gate lines carry no
  signal. The M4 slice switches are 4 um wide (see Channel results) and sit
  on ``fbpi`` inside the buffer loop, whose phase margin stays within 1.1
  degrees of its value before the slices.

Design failures
---------------

The slice figures at ss below were taken with 1 um slice gates, which carried
almost no signal there (see Channel results), so they understate what the
slices do at ss.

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

Slices of single narrow devices
  The first M4 slices were single devices of 0.75 to 6 um beside a core of
  6 um fingers. A 1-unit M4 slice carried 17 % less than its share and a
  1-unit M5 slice 28 % more. Slices widened (M4) or given longer resistors
  (M5) at tt held the mirror ratio within 0.5 % over corners, but IM3 at ss
  fell to -51.5 dBc, because the M4 slices follow another law than M3. M3,
  M4 and the M4 slices are now built of one 0.75 um finger.

Unit fingers in M5
  M5 built of 1.125 um fingers like its slices had 16 mV more V_DSAT, and the
  output stack at ss, 85 C and 1.7 V fell to -6 mV. M5 carries no signal on
  its gate, so it went back to wide fingers with trimmed narrow slices, and
  the ``pbias`` sources were made 1.5 times wider.

Regular pfets on pbias2
  With pfet_01v8 for M2 and M7B and 0.38 V on RS2, ``pbias2`` sat at 0.14 V at
  ss and -40 C, M6B was 3 mV from triode, and M14 fell to 1.7 uA because M2
  lost current. With 0.25 V on RS2 the regular devices fit, but M2 then
  carried about 4 % less at ss and -40 C and IM3 at ss was -52.8 dBc.

Body of M1 on its source, with a level shift
  We tied M1's body to its source (isolated p-well), raised R1 to 1.2 kohm for
  the gain, and put a level shift between ``fbpi`` and the gates of M3 and M4
  (72 kohm bypassed by 3.2 or 7.2 pF of MIM, and a 1.25 uA sink from ``vbn``)
  so that RS3 and RS4 could drop 80 mV. With RS2 back at 0.175 V every margin
  at ff and 1.7 V held 50 mV, and the noise deck gave 10.25 nV/rtHz at tt
  against 10.81 for the same cell without these changes. In the channel at
  85 C the noise was 18.12 (tt, 1.7 V), 17.98 (ss, 1.7 V), 17.76 (ss, 1.9 V)
  and 18.30 nV/rtHz (ff, 1.7 V). IM3 of the cell alone was -48.6 dBc at tt
  with 3.2 pF, and -52.9 (tt) and -52.2 dBc (ff) with 7.2 pF. The body tie
  alone gave -49.1 dBc at tt, and a 0.25 V shift with RS2 down to 0.05 V gave
  -55.6 dBc. With its source following the input almost one to one, M1 leaves
  saturation at the input crest long before its static margin runs out.
  Without the body tie a level shift buys no degeneration, because M3's
  margin is set by ``xp``. Neither is kept. These runs used netlist variants
  that are not in the repository.

Not yet run: mismatch samples of the block alone, a transient start-up of the
block from a supply ramp, and the channel's stability bench at 1.7 V and
85 C.
