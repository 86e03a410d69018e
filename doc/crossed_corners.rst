Crossed corners
===============

The locked corners tie supply, temperature and the resistor and capacitor
corner to the process. ss runs at 1.7 V and -40 C with high passives, and ff
at 1.9 V and 85 C with low passives. The supply (1.7 to 1.9 V) and
temperature (-40 to 85 C) ranges of the specification's requirements, and
the kit's passive corners, which do not follow the transistors, also allow
the crossings below. We ran the short block decks of each cell once at each
crossing, outside CI, on the schematic netlists. Every deck takes its bias
from an ``etalif_bias`` instance at code 7 with ``test`` low.

Conditions
----------

Each run is ``python3 -m etalif.blocks benches/blocks/DECK.sp OPTIONS``,
with the options of the condition. ``--passives`` puts both the resistors
and the capacitors at the given corner in place of the corner's own.

.. list-table::
   :header-rows: 1

   * - condition
     - process
     - passives
     - temperature (C)
     - supply (V)
     - options
   * - A, slow and cold at the high supply
     - ss
     - high
     - -40
     - 1.9
     - ``--corner ss --vdd 1.9``
   * - B, slow and hot
     - ss
     - high
     - 85
     - 1.7
     - ``--corner ss --temp 85``
   * - C, fast and hot at the low supply
     - ff
     - low
     - 85
     - 1.7
     - ``--corner ff --vdd 1.7``
   * - D, fast and cold
     - ff
     - low
     - -40
     - 1.9
     - ``--corner ff --temp -40``
   * - E, slow with low passives
     - ss
     - low
     - -40
     - 1.7
     - ``--corner ss --passives low``
   * - F, fast with high passives
     - ff
     - high
     - 85
     - 1.9
     - ``--corner ff --passives high``

``bias_levels.sp`` sweeps -40, 27 and 85 C and 1.7, 1.8 and 1.9 V inside the
deck, so its runs at ``--corner ss`` and ``--corner ff`` hold A to D. We ran
it once more with the options of E and F.

The targets are those of the cells' notes and the limits:

- V_DS - V_DSAT of at least 50 mV on every device at the signal peaks
  (the design target of the cell notes),
- phase margins of at least 45 deg (the stability rows),
- bias start-up within 10 us (the start-up rows),
- vcm within 1.10 to 1.25 V,
- test-mode oscillation start within 20 us (the oscillation start row).

Results
-------

A figure that misses its target is marked "miss". The tables of this
section ran on the second cut of the bias block, whose vcm and vcmi followed
the V/R current. The section "Bandgap common-mode reference" gives the
reruns with the present block.

.. list-table:: Bias block
   :header-rows: 1

   * - figure (deck)
     - target
     - A
     - B
     - C
     - D
     - E
     - F
   * - start-up after a 1 us ramp, us (bias_startup)
     - at most 10
     - 3.80
     - 3.93
     - 2.98
     - 2.97
     - 3.03
     - 4.09
   * - start-up after a 1 ms ramp, us (bias_startup)
     - at most 10
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - expected unit current, uA (bias_startup)
     -
     - 4.11
     - 4.62
     - 6.25
     - 5.57
     - 5.98
     - 4.32
   * - settled error against the law, % (bias_startup)
     -
     - 0.53
     - 0.27
     - 0.56
     - 0.67
     - 1.18
     - 0.33
   * - vcm, V (bias_levels)
     - 1.10 to 1.25
     - 1.214
     - 1.199
     - 1.207
     - 1.205
     - 1.286 to 1.323, miss
     - 1.100 to 1.129
   * - vcmi, V (bias_levels)
     - 1.16
     - 1.174
     - 1.160
     - 1.167
     - 1.165
     - 1.243 to 1.279
     - 1.064 to 1.091

For A to D, vcm and vcmi are the sweep's points at the condition's own
temperature and supply. For E and F they are the lowest and highest over the
whole sweep, because the passives hold at every temperature and supply.

.. list-table:: IF amplifier
   :header-rows: 1

   * - figure (deck)
     - target
     - A
     - B
     - C
     - D
     - E
     - F
   * - M1 margin, V (ifa_headroom)
     - at least 0.050
     - 0.169
     - 0.067
     - 0.045, miss
     - 0.142
     - 0.146
     - 0.073
   * - M3 margin, V (ifa_headroom)
     - at least 0.050
     - 0.141
     - 0.089
     - 0.065
     - 0.124
     - 0.153
     - 0.049, miss
   * - output stack margin, V (ifa_headroom)
     - at least 0.050
     - 0.274
     - 0.037, miss
     - -0.001, miss
     - 0.250
     - -0.017, miss
     - 0.343
   * - common-mode amplifier margin, V (ifa_headroom)
     - at least 0.050
     - 0.306
     - 0.211
     - 0.153
     - 0.290
     - 0.098
     - 0.212
   * - pbias line margin, V (ifa_headroom)
     - at least 0.050
     - 0.380
     - 0.246
     - 0.210
     - 0.367
     - 0.122
     - 0.498
   * - buffer loop: DC gain (dB), unity gain (MHz), phase margin (deg) (ifa_loops)
     - PM at least 45
     - 34.7, 28.9, 74.9
     - 31.6, 22.3, 77.5
     - 30.3, 26.1, 78.3
     - 33.6, 34.1, 75.4
     - 33.4, 34.4, 75.6
     - 32.0, 22.0, 77.3
   * - common-mode loop: DC gain (dB), unity gain (MHz), phase margin (deg) (ifa_loops)
     - PM at least 45
     - 28.1, 20.7, 58.6
     - 22.9, 16.9, 62.0
     - 21.0, 20.6, 62.2
     - 27.5, 25.2, 57.4
     - 22.3, 24.3, 60.9
     - 26.8, 16.8, 60.4

.. list-table:: Transconductor, least margin over the four cells of gm_headroom
   :header-rows: 1

   * - figure (deck)
     - target
     - A
     - B
     - C
     - D
     - E
     - F
   * - tail margin at the peaks / plus 12 %, mV (gm_headroom)
     - at least 50
     - 108 / 108
     - 73 / 71
     - 73 / 71
     - 110 / 108
     - 137 / 135
     - 43 / 41, miss
   * - pair margin at the peaks / plus 12 %, mV (gm_headroom)
     - at least 50
     - 306 / 264
     - 220 / 179
     - 206 / 165
     - 297 / 255
     - 279 / 234
     - 214 / 174
   * - load margin at the peaks / plus 12 %, mV (gm_headroom)
     - at least 50
     - 326 / 302
     - 100 / 82
     - 72 / 53
     - 308 / 284
     - 76 / 57
     - 376 / 355
   * - least common-mode phase margin over the four levels, deg (gm_cmfb)
     - at least 45
     - 83.9
     - 82.7
     - 81.3
     - 81.6
     - 83.3
     - 80.2
   * - DC loop gain at rest / at X4 plus 12 %, dB (gm_cmfb)
     -
     - 27.7 / 27.1
     - 27.1 / 23.2
     - 26.8 / 20.2
     - 28.0 / 27.4
     - 26.7 / 21.0
     - 27.5 / 27.2
   * - output common mode from vcm at rest / at X4 plus 12 %, mV (gm_cmfb)
     -
     - -7.2 / -10.0
     - -3.1 / -6.5
     - +6.5 / +2.3
     - +8.0 / +6.1
     - -36.7 / -44.3
     - +21.8 / +20.3

.. list-table:: Test-mode cells
   :header-rows: 1

   * - figure (deck)
     - target
     - A
     - B
     - C
     - D
     - E
     - F
   * - start-up, us (testosc_osc)
     - at most 20
     - 3.56
     - 5.13
     - 2.68
     - 2.38
     - 2.38
     - 5.70
   * - settled amplitude, V peak differential (testosc_osc)
     -
     - 0.199
     - 0.215
     - 0.315
     - 0.279
     - 0.296
     - 0.199
   * - kick, mV (testosc_osc)
     -
     - 9.2
     - 6.8
     - 41.8
     - 47.0
     - 47.2
     - 7.1
   * - offset from the resonator, % (testosc_osc)
     -
     - -1.07
     - -1.04
     - -1.01
     - -1.03
     - -1.01
     - -1.06
   * - osc duty cycle, % (testosc_osc)
     -
     - 50.0
     - 50.3
     - 49.6
     - 49.4
     - 50.0
     - 49.3

Every deck ran to its end at every condition, and every bias instance sat in
its live state (reference current 4.13 to 6.29 uA). The start-up, loop and
test-mode figures meet their targets everywhere. The slow ramp's 0 in
``bias_startup`` means that the reference current was already within 10 % of
its expected value when the supply reached 90 %.

Misses
------

- **vcm at E (1.286 to 1.323 V).** vcm is V_GS(MV1) times the ratio
  (RCA + RCB)/RV, so the resistor corner cancels in the ratio but not in
  V_GS. With low passives RV is low, the V/R current rises (unit current
  5.98 uA against 4.11 uA at A), and V_GS(MV1) rises with it, on top of the
  slow process's higher threshold. At F the same effect runs the other way
  and leaves vcm at 1.100 V at 85 C, on the edge of the window. The locked
  corners pair high passives with slow transistors and low passives with
  fast ones, so there the two moves cancel.
- **IF amplifier output stack at E (-0.017 V).** The likely cause is the
  output crest riding on the high vcm, which leaves the slow PMOS at 1.7 V
  and -40 C no room for M5's source resistor and V_DSAT at the larger
  current.
- **IF amplifier output stack at B (0.037 V) and C (-0.001 V).** This is the
  known shortfall at 1.7 V and 85 C of the IF amplifier note (Headroom).
  When hot the PMOS threshold is lower and the bias current higher, and the
  0.33 V between the output crest and the supply no longer holds M5's
  source resistor, its V_DSAT and the margin.
- **IF amplifier M1 at C (0.045 V).** The sum of the M1 and M3 margins is
  0.110 V here, and ``vcmi`` only moves margin between the two (IF amplifier
  note, Headroom). The bias block's ``vcmi`` of 1.167 V leaves the larger
  share to M3. The IF amplifier note lists 0.051 V for the same options.
- **IF amplifier M3 at F (0.049 V).** ``vcmi`` falls to 1.064 to 1.091 V with
  vcm, and the IF amplifier note (Headroom) shows M3 losing its margin at ff
  once ``vcmi`` nears 1.10 V.
- **Transconductor tails at F (43 mV, 41 mV at plus 12 %).** The tails sit
  below the pairs' sources, which follow vcm down by about 0.1 V. The lower
  tail current at high passives only gives part of that back.

Every miss at E and F comes from vcm and vcmi following the V/R current. The
misses at B and C are the IF amplifier's output stack and its follower at
1.7 V and 85 C.

Start-up rows at the crossings
------------------------------

The sign-off start-up bench also ran at A to D, with
``signoff sim signoff/etalif.toml startup --corner C --at temp=T --at vdd=V``.
Its figures are described in the bias block note (Start-up and power).

.. list-table::
   :header-rows: 1

   * - figure
     - A
     - B
     - C
     - D
   * - startup.fast_ramp_us
     - 4.59
     - 4.73
     - 3.65
     - 3.55
   * - startup.slow_ramp_us
     - 0
     - 0
     - 0
     - 0
   * - expected load current (mA)
     - 1.834
     - 1.919
     - 2.516
     - 2.337

A row's ``at`` cannot change the passives, so E and F have no row of the
sign-off configuration. ``benches/crossed.toml`` adds them as the corners
``ss_rclow`` and ``ff_rchigh``, and ``make crossed`` runs the ``trim`` and
``im3`` benches there, outside CI, with the rows' own ``at`` conditions and
five mismatch samples for the edge. Figures on the schematic, with the second
cut of the bias block:

.. list-table::
   :header-rows: 1

   * - figure
     - E (ss_rclow)
     - F (ff_rchigh)
   * - trim code, count
     - 0, 145
     - 14, 88
   * - edge at code 7, untrimmed (MHz)
     - 4.10
     - 2.25
   * - edge after trim (MHz)
     - 3.09
     - 2.84
   * - edge, 5 mismatch samples (MHz)
     - 3.07 to 3.10
     - 2.82 to 2.92
   * - edge at 85 C and 1.7 V (MHz)
     - 2.84
     - 2.82
   * - attenuation at 8 MHz (dB)
     - 39.4
     - 45.0
   * - noise at 1 MHz (nV/rtHz)
     - 13.99
     - **19.77**
   * - IM3 at the corner (dBc)
     - **-39.6**
     - -44.5
   * - IM3 at -40 C (dBc)
     - **-39.6**
     - **-14.1**
   * - IM3 at 85 C and 1.7 V (dBc)
     - **-28.2**
     - -43.8

Every bold figure misses its row, and all stand in ``signoff/pending``. The
trim range runs out at both crossings (code 0 at E and code 14 of 15 at F),
because Gm follows the resistor corner and the capacitors move the same
way. At F the noise rises with the resistors and the higher code. The IM3
misses at E and at F and -40 C follow the vcm and headroom misses of the
block decks above. The section below gives the same figures with the
bandgap common-mode reference.

Bandgap common-mode reference
-----------------------------

The bias block now takes vcm and vcmi from a current-mode bandgap (bias
block note, Design), so both hold at every corner and crossing. We reran the
decks that the levels reach at B, C, E and F with the options of
Conditions, and the crossed channel benches at E and F.

.. list-table:: Block decks with the bandgap reference
   :header-rows: 1

   * - figure (deck)
     - target
     - B
     - C
     - E
     - F
   * - vcm, V (bias_levels)
     - 1.10 to 1.25
     - 1.195
     - 1.198
     - 1.196 to 1.204
     - 1.193 to 1.198
   * - vcmi, V (bias_levels)
     - 1.16
     - 1.154
     - 1.156
     - 1.154 to 1.162
     - 1.151 to 1.156
   * - start-up of the unit current / of vcm after a 1 us ramp, us (bias_startup)
     - at most 10
     - not run
     - not run
     - 3.04 / 4.13
     - 3.90 / 7.06
   * - IF amplifier M1 margin, V (ifa_headroom)
     - at least 0.050
     - 0.072
     - 0.054
     - 0.223
     - 0.007, miss
   * - IF amplifier M3 margin, V (ifa_headroom)
     - at least 0.050
     - 0.084
     - 0.056
     - 0.078
     - 0.126
   * - IF amplifier output stack margin, V (ifa_headroom)
     - at least 0.050
     - 0.041, miss
     - 0.007, miss
     - 0.057
     - 0.252
   * - IF amplifier common-mode amplifier / pbias line margin, V (ifa_headroom)
     - at least 0.050
     - 0.215 / 0.246
     - 0.162 / 0.210
     - 0.115 / 0.122
     - 0.135 / 0.498
   * - transconductor tail margin at the peaks / plus 12 %, mV (gm_headroom)
     - at least 50
     - 66 / 63
     - 61 / 57
     - 59 / 58
     - 113 / 110
   * - transconductor pair margin at the peaks / plus 12 %, mV (gm_headroom)
     - at least 50
     - 222 / 181
     - 209 / 169
     - 298 / 255
     - 212 / 172
   * - transconductor load margin at the peaks / plus 12 %, mV (gm_headroom)
     - at least 50
     - 103 / 85
     - 82 / 64
     - 145 / 123
     - 288 / 268

vcm is within its window everywhere, and the IF amplifier's output stack at
E (57 mV), its M1 at C (54 mV) and the transconductor tails at F now meet
their targets. Two misses remain and one is new:

- **IF amplifier output stack at B and C (41 and 7 mV).** This is the IF
  amplifier's own shortfall at 1.7 V and 85 C (IF amplifier note,
  Headroom). A lower vcm would help it, but the transconductor tails at C
  and at the locked ff corner bound vcm from below (bias block note,
  Changing the blend and the common mode).
- **IF amplifier M1 at F (7 mV).** vcmi no longer falls with the V/R
  current at high passives, and the follower needs it to. The design
  failure note "IF amplifier follower at ff with high passives" gives the
  figures and why the bias block cannot mend it alone.

The crossed channel benches ran as ``make crossed`` runs them, one core
each and with the trim bench's mismatch samples left out:
``signoff sim benches/crossed.toml BENCH --corner CORNER -j 1``, with
``--samples 0`` for ``trim``.

.. list-table:: Channel with the bandgap reference
   :header-rows: 1

   * - figure
     - E (ss_rclow)
     - F (ff_rchigh)
   * - trim code, count
     - 0, 145
     - 15, 87
   * - edge at code 7, untrimmed (MHz)
     - 4.04
     - 2.22
   * - edge after trim (MHz)
     - 3.08
     - 2.84
   * - edge at 85 C and 1.7 V (MHz)
     - 2.86
     - 2.82
   * - attenuation at 8 MHz (dB)
     - 39.1
     - 43.4
   * - noise at 1 MHz (nV/rtHz)
     - 13.93
     - **19.93**
   * - IM3 at the corner (dBc)
     - -41.4
     - -42.4
   * - IM3 at -40 C (dBc)
     - -41.4
     - **-9.7**
   * - IM3 at 85 C and 1.7 V (dBc)
     - **-36.5**
     - -40.5

The trim range still runs out at both crossings, now at code 15 of 15 at F,
and the noise at F (19.93 nV/rtHz, 19.77 before) still misses. Both follow
Gm and the resistors, which the common mode does not touch.

IM3 at E improves by 1.8 dB at the corner and by 8.3 dB at 85 C and 1.7 V,
where the IF amplifier's output stack no longer runs out of room, but the
hot figure still misses. At F and -40 C IM3 is worse than before, and the
bench shows why the common mode is not the cause: the tails of the nine
cells read 23 to 33 uA there against 78 to 113 uA at 85 C, and node 1
swings 0.56 V while the other ladder nodes swing only 0.07 to 0.13 V (0.25
to 0.34 V at 85 C). The bias block's unit
current at that condition is 3.82 uA (``bias_current`` with
``--corner ff --passives high``, -40 C and 1.9 V), close to its law. The
starved tails at F and -40 C are not yet understood. The IF amplifier's M1,
which keeps 7 mV at F and 85 C, is one suspect, and the transconductor's
tail line at code 15 is another.

The trim bench also prints the tails' headroom in the channel
(``headroom_tail_mv``). At E it reads 39 mV at code 0, and 17 mV at 85 C
and 1.7 V, against 92, 84 and 75 mV at tt, ss and ff at their own codes
(``signoff sim signoff/etalif.toml trim --corner C``). With vcm at 1.29 to
1.32 V the tails at E had some 0.1 V more. We did not rerun that bench on
the earlier bias block, so there is no figure to compare.

Trimmed output mirror and load lengths
--------------------------------------

The IF amplifier's output mirror now follows half of each trim step, and
every ladder cell's load resistor takes the length that the node it drives
allows (IF amplifier and transconductor notes). We reran the crossed channel
benches with ``signoff sim benches/crossed.toml BENCH --corner CORNER -j 2``,
with the trim bench's five mismatch samples and the rows' own ``at``
conditions, and the headroom decks at B, C, E and F, on commit 7848e3a.

.. list-table:: Channel with the trimmed mirror and the load lengths
   :header-rows: 1

   * - figure
     - E (ss_rclow)
     - F (ff_rchigh)
   * - trim code, count
     - 0, 145
     - 15, 87
   * - edge at code 7, untrimmed (MHz)
     - 4.03
     - 2.22
   * - edge after trim (MHz)
     - 3.08
     - 2.85
   * - edge, 5 mismatch samples (MHz)
     - 3.07 to 3.09
     - 2.84 to 2.86
   * - edge at 85 C and 1.7 V (MHz)
     - 2.86
     - 2.83
   * - attenuation at 8 MHz (dB)
     - 39.1
     - 43.4
   * - noise at 1 MHz (nV/rtHz)
     - 14.18
     - 17.64
   * - noise at 85 C, 1.7 V / 1.9 V (nV/rtHz)
     - **18.11** / 17.63
     - 17.74 / 17.64
   * - IM3 at the corner (dBc)
     - -43.3
     - -41.3
   * - IM3 at -40 C (dBc)
     - -43.3
     - **-9.5**
   * - IM3 at 85 C and 1.7 V (dBc)
     - **-37.8**
     - **-39.0**

The noise at F meets the limit now, and at E it misses by 0.11 nV/rtHz at
85 C and 1.7 V. E runs at code 0, where the mirror is at its smallest
(57 of 64 units), so the trimmed gain is lowest there and the ladder's noise
counts for the most at the input. IM3 at E and 85 C improves by 1.3 dB, and
at F and 85 C it falls by 1.5 dB, where code 15 gives the largest gain. IM3 at
F and -40 C is as broken as before, and its cause is still not found.

.. list-table:: Headroom with the trimmed mirror and the load lengths
   :header-rows: 1

   * - figure (deck)
     - target
     - B
     - C
     - E
     - F
   * - IF amplifier M1 margin, V (ifa_headroom)
     - at least 0.050
     - 0.079
     - 0.066
     - 0.240
     - 0.014, miss
   * - IF amplifier M3 margin, V (ifa_headroom)
     - at least 0.050
     - 0.080
     - 0.062
     - 0.053
     - 0.132
   * - IF amplifier output stack margin, V (ifa_headroom)
     - at least 0.050
     - 0.045, miss
     - 0.057
     - 0.080
     - 0.305
   * - transconductor tail margin at the peaks / plus 12 %, mV (gm_headroom)
     - at least 50
     - 60 / 56
     - 56 / 50
     - 58 / 56
     - 106 / 101
   * - transconductor load margin at the peaks / plus 12 %, mV (gm_headroom)
     - at least 50
     - 89 / 74
     - 67 / 55
     - 134 / 112
     - 275 / 256

The IF amplifier's output stack at C now meets its target, and at B it keeps
45 mV against 41 mV before. M1 at F keeps 14 mV, against 7 mV before.

Loads at L = 1.5 um
-------------------

The transconductor's loads are now L = 1.5 um at the same W/L (design failure
note on IM3). We reran the crossed channel benches as in the section above,
``signoff sim benches/crossed.toml BENCH --corner CORNER -j 2``, and the
transconductor's headroom deck at B, C, E and F, on commit 887a9dc.

.. list-table:: Channel with the L = 1.5 um loads
   :header-rows: 1

   * - figure
     - E (ss_rclow)
     - F (ff_rchigh)
   * - trim code, count
     - 0, 144
     - 15, 86
   * - edge at code 7, untrimmed (MHz)
     - 4.03
     - 2.22
   * - edge after trim (MHz)
     - 3.09
     - 2.84
   * - edge, 5 mismatch samples (MHz)
     - 3.08 to 3.10
     - 2.84 to 2.85
   * - edge at 85 C and 1.7 V (MHz)
     - 2.87
     - 2.82
   * - attenuation at 8 MHz (dB)
     - 39.1
     - 43.5
   * - noise at 1 MHz (nV/rtHz)
     - 14.24
     - 17.70
   * - noise at 85 C, 1.7 V / 1.9 V (nV/rtHz)
     - **18.19** / 17.70
     - 17.80 / 17.70
   * - IM3 at the corner (dBc)
     - -43.7
     - -41.4
   * - IM3 at -40 C (dBc)
     - -43.7
     - **-9.2**
   * - IM3 at 85 C and 1.7 V (dBc)
     - **-38.6**
     - **-39.5**

IM3 at 85 C and 1.7 V improves by 0.8 dB at E and 0.5 dB at F, and the noise
at E, 85 C and 1.7 V rises by 0.08 nV/rtHz to 18.19, so it misses by 0.19.
F at -40 C is as broken as before: its tails read 23 to 33 uA against 78 to
113 uA at the corner.

The transconductor's headroom (``gm_headroom``, least over the cells, at the
peaks and plus 12 %) reads tails 59 / 54 mV at B, 54 / 49 at C, 58 / 56 at E
and 105 / 99 at F, and loads 92 / 79 mV at B, 71 / 59 at C, 140 / 118 at E
and 280 / 264 at F. The loads gain 3 to 8 mV at every crossing, and the tails
lose up to 2 mV, so C's tails now keep 49 mV at the peaks plus 12 %, 1 mV
short of the aim. The IF amplifier's decks do not contain the transconductor
and were not rerun.

Not run
-------

- The channel benches at A, and ``function`` and ``testmode`` at E and F.
  The project's own rows already run im3 and the trimmed edge at ss and ff
  with 85 C and 1.7 V, which holds B and C, and im3 at ff and -40 C, which
  is D.
- The block decks for IM3, noise, gain and Gm against code, and the test
  cells with ``test`` low, at any crossing.
- Mismatch samples at the crossings.
- With the bandgap reference: the block decks at A and D, ``ifa_loops``,
  ``gm_cmfb`` and the test-mode cells at any crossing, and the trim bench's
  mismatch samples at E and F.
