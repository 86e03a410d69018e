Bias block
==========

``etalif_bias`` gives every cell of the channel its unit current, the two
common-mode levels and the slice enables of the trim word. The unit current
flows in the reference diode MREF (nfet_01v8, W = 4 um, L = 4 um), whose gate
is ``vbn``. Every tail in the channel mirrors ``vbn`` with L = 4 um devices, 4 um
of width per 5 uA.

Design
------

Two current generators share the same res_high_po poly as the
transconductors' degeneration, and the reference diode sums a blend of the two.

- **Constant-gm core.** MN1, MN2 (four times MN1) and RB form the first cut's
  beta multiplier, now with L = 4 um PMOS mirrors (MP1, MP2). Its current goes
  as 1/(mu RB^2), so it falls by about 18 % from 27 C to -40 C. With it, the
  transconductors keep their Gm, but the ratio of tail current to signal peak
  shrinks when cold.
- **V/R core.** A five-transistor OTA (MA1 to MA5) drives the PMOS gate ``g``
  so that ``vb``, the top of RV, equals ``va``, the gate of the diode MV1. RV
  then carries V_GS(MV1)/RV. MV1 runs at about 0.94 V, just above its
  zero-temperature-coefficient point, where V_GS barely moves with temperature
  and differs by less than 20 mV between the process corners. The current therefore
  goes as 1/RV, as the transconductors' signal current does, and RV's own
  +0.5e-3/K leaves a drift of +3 % to -4 % over -40 to 85 C. The OTA tail MA3
  mirrors the constant-gm core, so the V/R core needs no bias of its own.
  CG (5 pF MIM) on the OTA output sets the loop's dominant pole. Its second
  pole sits at ``vb``, where RV (about 190 kohm) meets the gate of MA1 and
  its own capacitance, and CG keeps the crossover near 3 MHz, below it.
- **Blend.** MBV takes a/8 of the V/R current from ``g`` and MBC takes
  (8 - a)/8 of the constant-gm current from ``nb``. Both use the same
  1 um by 4 um finger as the cores' PMOS devices, so the blend is set by finger
  counts alone. a = 4 (half and half) is drawn.
- **Common-mode reference.** A current-mode bandgap sets vcm and vcmi. MG1
  and MG2 feed the vertical PNPs QG1 and QG2 (eight of QG1), and a second
  OTA (MGA1 to MGA5) drives their gate ``gb`` so that the emitter node ``ea``
  equals ``eb``, the top of RG1. Each branch then carries
  dV_BE/RG1 + V_BE/RG2, about 2.3 uA at tt, and the two temperature terms
  cancel. MCM copies that current into RCA and RCB in series, so vcm and
  vcmi are ratios of like resistors times V_BE and dV_BE. The current goes as
  1/R, but V_BE moves by only kT/q for each factor e of current and dV_BE
  not at all, so the levels follow neither the resistor corner nor the
  supply. CV1 and CV2
  (0.8 pF MIM each) hold the lines against kickback from the common-mode
  amplifiers' gates.
- **Loop breaks.** Each OTA output and the gate line it drives are separate
  ports (``go`` and ``gi`` for the V/R loop, ``gbo`` and ``gbi`` for the
  reference). The channel ties each pair, and the stability bench breaks the
  two loops there.
- **Start-up.** Each core has its own start-up: a weak PMOS pull-up (MS1,
  MSV1, about 0.1 uA) raises a node that turns on a pull-down on the core's
  PMOS gate (MS3 on ``nb``, MSV3 on ``g``). Once the core's NMOS gate reaches a
  V_GS (``na``, ``va``), MS2 or MSV2 pulls that node low and the pull-down lets
  go. MS3 pulls ``nb`` to vss and never ties it to ``na``, which held the first
  cut at 0.3 uA at ss. The common-mode reference has a third start-up of the
  same kind (MSG1 to MSG3) on ``gb``, which lets go once vcm reaches a V_GS.
- **Slice enables.** Each trim bit drives ``enbk`` through a 2/1 um inverter
  and ``enk`` through a second one. The lines are logic only. Every
  transconductor makes its own slice tail line from ``vbn`` and switches each
  slice with ``enk`` and ``enbk``, so the bias no longer sends a tail line per
  slice. Each enable line drives some 54 small switch gates over about 1 mm.
- **Test mode.** ``vbnt`` is the whole bias of the load termination. It
  follows ``vbn`` through a transmission gate, and in test mode the gate opens
  and an NMOS pulls the line to vss, which turns the load termination off.
  The switches carry no current, so they are of minimum length.

The cell holds 53 MOSFETs (25 nfet_01v8, 2 nfet_01v8_lvt, 26 pfet_01v8),
9 pnp_05v5 emitters in 2 instances, 7 res_high_po resistors, 4 cap_mim_m3_1
capacitors and 5 wire load estimates (``vbn`` and ``vcm`` 100 fF, ``gi`` and
``gbi`` 40 fF, ``vb`` 20 fF).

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
   * - trim0 to trim3
     - in
     - trim word, static, code 7 nominal
   * - test
     - in
     - high in test mode
   * - vcm
     - out
     - 1.20 V, ladder and IF amplifier output common mode (gates only)
   * - vcmi
     - out
     - 1.155 V, IF amplifier input bias (two 100 kohm resistors)
   * - vbn
     - out
     - gate of the reference diode, 5 uA in W = 4 um, L = 4 um at tt
   * - vbnt
     - out
     - load termination bias: vbn, vss in test mode
   * - en0 to en3
     - out
     - vdd when trimk is high (slice k on)
   * - enb0 to enb3
     - out
     - complements of en0 to en3
   * - go, gi
     - out, in
     - V/R OTA output and the gate line it drives, tied by the parent
   * - gbo, gbi
     - out, in
     - reference OTA output and the gate line it drives, tied by the parent

Sizes
-----

.. list-table::
   :header-rows: 1

   * - device
     - W/L (um)
     - note
   * - MP1, MP2, MV3, MV4
     - 8/4, nf = 8
     - core PMOS, 5 uA
   * - MN1, MN2, RB
     - 4/2, 16/2 (nf = 4), 1 x 40.6
     - constant-gm core, K = 4
   * - MV1, RV
     - 1.2/4, 1 x 578
     - V/R core, V_GS 0.94 V
   * - MA1, MA2 / MA4, MA5 / MA3
     - 4/1 / 2/2 / 2/2
     - OTA pair, loads and 2.5 uA tail
   * - CG
     - 50 x 50 MIM
     - dominant pole of the V/R loop, 5 pF
   * - MBV, MBC
     - 4/4 (nf = 4) each
     - blend, a = 4
   * - MREF
     - 4/4
     - reference diode
   * - MG1, MG2, MCM
     - 8/4, nf = 8
     - reference branches and the vcm copy, 2.3 uA
   * - QG1, QG2
     - pnp_05v5 0.68 x 0.68, 1 and 8
     - dV_BE = (kT/q) ln 8
   * - RG1, RG2A, RG2B
     - 0.35 x 62, 0.35 x 520 each
     - dV_BE and V_BE terms
   * - MGA1, MGA2 / MGA4, MGA5 / MGA3
     - 16/1 (nf = 4, nfet_01v8_lvt) / 4/4 (nf = 4) / 2/2
     - reference OTA, 2.5 uA tail
   * - CGG
     - 20 x 20 MIM
     - dominant pole of the reference loop
   * - RCA, RCB, CV1, CV2
     - 0.35 x 17.2, 0.35 x 501.2, 20 x 20 MIM each
     - common-mode levels
   * - MS1, MSV1, MSG1 / MS2, MSV2, MSG2 / MS3, MSV3, MSG3
     - 0.42/20 / 2/1 / 1/1
     - start-up
   * - inverters, vbnt switches
     - 2/0.15 pfet, 1/0.15 nfet; 1/0.15
     - slice enables and test mode

Changing the blend and the common mode
--------------------------------------

The blend a/8 is set by MBV (W = a um, nf = a) and MBC (W = 8 - a um,
nf = 8 - a), both L = 4 um. For a = 0 or a = 8 the device that would get no
finger is deleted. The start-up deck holds the law's temperature factors for
a = 4 (0.927 at -40 C and 1.053 at 85 C against 27 C). Another blend needs its
own pair of factors there, which ``bias_current.sp`` gives as the weighted mean
of the two pure laws.

vcmi is the IF amplifier's input level, which its headroom study put at
1.16 V. vcm is placed as low as the transconductors' tails allow, which
leaves the most room to the loads on X4, node 3 and X2. At 1.20 V the tails
of the cells that sense X4 keep 52 mV at ff with the nodes 12 % above their
peaks (``gm_headroom``), against the 50 mV aim. At 1.19 V they kept 45 mV
there, so vcm cannot go lower without a change to the transconductor. The
design failure note "IF amplifier follower at ff with high passives" gives
the limit on vcmi.

Each micrometre of RCA moves vcm by 2.3 mV, and each micrometre of RCB moves
both levels by the same amount. vcm can go up to 1.25 V by adding about
21 um to RCA. To place vcm below vcmi, MCM drives ``vcmi`` and RCA runs
from there down to ``vcm``. RG1 sets the balance of the two temperature
terms. 62 um gives the flattest vcm, and each micrometre more lowers vcm by
about 7 mV and tilts it by about -0.02 mV/K.

Block results
-------------

Every figure below comes from the block decks in ``benches/blocks``, run as
``python3 -m etalif.blocks benches/blocks/DECK.sp --corner C`` at the three
corners of the limits. The temperature and supply sweeps are inside the decks.
The decks check the reference current of every operating point, so a bias in
its zero-current state fails the run.

Unit current
~~~~~~~~~~~~

``bias_current.sp`` reads the blended law (a = 4) in the reference diode. It
reads the pure laws in the cores' own branches (MV4 for a = 8, MP2 for a = 0),
which carry what eight fingers of MBV or MBC would put into the diode. The
process and its resistor corner come from the corner, and the supply is 1.8 V.

.. list-table:: Unit current (uA)
   :header-rows: 1

   * - law
     - process
     - -40 C
     - 27 C
     - 85 C
     - -40 C / 85 C against 27 C (%)
   * - V/R (a = 8)
     - tt
     - 5.16
     - 5.01
     - 4.82
     - +3.0 / -3.8
   * - V/R (a = 8)
     - ss
     - 4.62
     - 4.47
     - 4.29
     - +3.3 / -4.0
   * - V/R (a = 8)
     - ff
     - 5.99
     - 5.85
     - 5.65
     - +2.5 / -3.4
   * - blend (a = 4)
     - tt
     - 4.66
     - 5.02
     - 5.29
     - -7.3 / +5.3
   * - blend (a = 4)
     - ss
     - 4.11
     - 4.41
     - 4.63
     - -6.9 / +5.0
   * - blend (a = 4)
     - ff
     - 5.50
     - 5.97
     - 6.32
     - -8.0 / +5.8
   * - constant gm (a = 0)
     - tt
     - 4.15
     - 5.04
     - 5.76
     - -17.6 / +14.3
   * - constant gm (a = 0)
     - ss
     - 3.61
     - 4.37
     - 4.98
     - -17.2 / +14.0
   * - constant gm (a = 0)
     - ff
     - 4.98
     - 6.08
     - 6.98
     - -18.1 / +14.7

The same deck gives the change from 1.7 to 1.9 V, the largest over the three
temperatures.

.. list-table:: Supply span, 1.7 to 1.9 V
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - V/R current (%)
     - 0.08
     - 0.07
     - 0.11
   * - blended current (%)
     - 1.31
     - 1.29
     - 1.35
   * - constant-gm current (%)
     - 2.69
     - 2.68
     - 2.69
   * - vbn, blended (mV)
     - 1.27
     - 1.18
     - 1.43

Common-mode levels
~~~~~~~~~~~~~~~~~~

``bias_levels.sp`` sweeps 1.7, 1.8 and 1.9 V at -40, 27 and 85 C on the
corner's process and passives.

.. list-table:: Common-mode levels
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - vcm, lowest to highest (V)
     - 1.194 to 1.200
     - 1.194 to 1.200
     - 1.194 to 1.201
   * - vcm, largest supply span (mV)
     - 2.4
     - 2.3
     - 2.4
   * - vcmi, lowest to highest (V)
     - 1.152 to 1.158
     - 1.153 to 1.158
     - 1.152 to 1.159
   * - vcmi, largest supply span (mV)
     - 2.3
     - 2.2
     - 2.4

With the passives at the other end of their range the same deck gives vcm
of 1.196 to 1.204 V on ss with low passives and 1.193 to 1.198 V on ff with
high passives (``--passives low`` and ``--passives high``). vcm is highest
at 27 C and bows down by at most 6 mV at the ends of the temperature range,
the curvature of V_BE.

Start-up and power
~~~~~~~~~~~~~~~~~~

``bias_startup.sp`` ramps two copies of the bias, each loaded by about 300
unit mirrors on ``vbn`` (a 1200/4 um device, some 40 pF of gate) and 1 pF on
``vcm``. The expected current is that of a steady copy at 27 C on the same
process, scaled by the blended law to the run's temperature. The time given is
from the supply reaching 90 % to the last time the reference current is more
than 10 % off the expected value, and 0 when the bias is already there.

.. list-table:: Start-up
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - ff at -40 C, 1.7 V
     - ss at 85 C
   * - after a 1 us ramp (us)
     - 3.5
     - 4.0
     - 3.0
     - 3.1
     - 4.0
   * - after a 1 ms ramp (us)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - settled error against the law (%)
     - 0.0
     - 0.4
     - 0.5
     - 0.8
     - 0.3

The last two columns come from ``--corner ff --temp -40 --vdd 1.7`` and
``--corner ss --temp 85``, the cold and low-resistor case and the hot and slow
case.

vcm has a loop and a start-up of its own, so the same deck times it apart,
from the supply reaching 90 % to the last time it is more than 1 % off the
steady copy's vcm.

.. list-table:: vcm start-up
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - after a 1 us ramp (us)
     - 5.5
     - 6.1
     - 4.9
   * - after a 1 ms ramp (us)
     - -76.0
     - 42.2
     - -135.4
   * - steady vcm (V)
     - 1.200
     - 1.194
     - 1.199

A negative time means that vcm was there before the supply reached 90 %. At
-40 C the slow ramp brings vcm within 1 % only at about 1.60 V of supply
(also 50 and 52 us with ``--corner ss --passives low`` and
``--corner ff --temp -40 --vdd 1.7``), when ``gb`` has risen far enough
above the OTA's tail node. The supply's
own range starts at 1.7 V, and the channel's start-up rows time the unit
current only.

The start-up rows of the sign-off run (``bias_startup_fast`` and
``bias_startup_slow``, at most 10 us) come from ``benches/startup.sp``. It
ramps two copies of the bias, each loading ``vbn`` with 375 unit mirrors
(1500/4 um) whose drain current is read at the supply, and 1 pF on ``vcm``.
A third copy with the same load sits on a steady supply and gives the
expected current. That copy also has the zero-current operating point, so
``.nodeset`` seeds its Newton iteration at the live state. The nodesets only
pick the solution, and the start-up devices are off in it. Its load current
at the start of the transient is the reference, and a unit current below
2 uA there fails the run.

Each figure runs from the supply reaching 90 % to the last instant at which
the ramped copy's load current is still below 90 % of the reference. The
last crossing of that level must exist, so a bias that never gets there
fails its run instead of reading a small time. The fast ramp is read in a
50 us transient with steps of at most 20 ns, and the slow ramp in a 1.05 ms
one. With the slow ramp the bias is up before the supply reaches 90 %, so
its figure is 0, and the signed time of the last crossing is printed beside
it as ``slow_reach_us``. One corner takes 10 to 14 s of CPU with
``signoff sim``.

.. list-table:: Start-up rows, ``signoff sim signoff/etalif.toml startup --corner C``
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - startup.fast_ramp_us
     - 4.19
     - 4.78
     - 3.59
   * - startup.slow_ramp_us
     - 0
     - 0
     - 0
   * - slow_reach_us, last crossing from the supply at 90 %
     - -111.1
     - -44.1
     - -161.5
   * - expected load current (mA)
     - 2.097
     - 1.798
     - 2.556

The planted fault ``bias_startup_open`` removes the wire from the drain of
MS3 to ``nb``, so the constant-gm core has no start-up. With it the fast
copy's load current stays at 34 to 43 % of the reference at 50 us at all
three corners, the last-crossing measure finds nothing and the run fails,
which fails both rows. The slow copy stays below 2 % of the reference at tt
and ss, and at ff it comes up 43 us after the supply reaches 90 %.

.. list-table:: Power
   :header-rows: 1

   * - figure
     - deck
     - tt
     - ss
     - ff
   * - bias power at 1.8 V, 27 C (uW)
     - bias_current.sp
     - 68.7
     - 60.5
     - 81.3
   * - bias power at the corner's own supply and temperature, test high (uW)
     - bias_switches.sp
     - 68.7
     - 52.8
     - 92.1

The bandgap raises the bias block's power at tt by 8.5 uW, from 60.2 uW.
The channel draws 3.979 mW at tt (``function`` bench of the ``.ci/run`` of
commit 7848e3a), against 4 mW.

Loops
~~~~~

The ``stability`` bench breaks both loops in the whole channel at code 7 in
normal mode, at the ties of ``go`` to ``gi`` and ``gbo`` to ``gbi``, with
Middlebrook's double injection (``doc/loops.rst``). The schematic carries the
wire loads of the Design section on ``gi``, ``gbi`` and ``vb``. The rows
``bias_vr_stability`` and ``bias_reference_stability`` ask for 45 deg.

.. list-table:: Bias loops, ``signoff sim signoff/etalif.toml stability --corner C``
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - V/R loop, gain at 1 kHz (dB)
     - 53.1
     - 48.9
     - 53.3
   * - V/R loop, unity gain (MHz)
     - 3.29
     - 2.83
     - 3.88
   * - V/R loop, phase margin (deg)
     - 67.2
     - 67.6
     - 67.1
   * - reference loop, gain at 1 kHz (dB)
     - 36.7
     - 35.2
     - 36.5
   * - reference loop, unity gain (MHz)
     - 3.40
     - 2.86
     - 4.01
   * - reference loop, phase margin (deg)
     - 69.6
     - 70.6
     - 68.5

At every crossing of 1.7 and 1.9 V with -40 and 85 C on tt, ss and ff the V/R
loop keeps 65.7 to 68.8 deg and the reference loop 66.5 to 72.5 deg
(``signoff sim signoff/etalif.toml stability --corner tt,ss,ff --at
temp=-40,85 --at vdd=1.7,1.9``). At ss and 1.9 V that bench stops at the
transconductor loops on node 3 (``doc/loops.rst``, Return ratio), so the two
crossings there come from a deck of
the bias block alone with the same loads and breaks, which gives 67.1 and
68.4 deg (V/R) and 70.1 and 72.3 deg (reference) and agrees with the channel
to 0.01 deg at tt. That deck and a transient with a 200 nA, 20 ns pulse into
``go`` at tt, which no longer rings, were not kept.

Enables and test mode
~~~~~~~~~~~~~~~~~~~~~

``bias_switches.sp`` sets code 7 (trim 0111). In normal mode ``vbnt`` equals
``vbn`` (0.743 V at tt). With ``test`` high it sits within 20 nV of vss while
``vbn`` does not move. ``en0`` to ``en2`` and ``enb3`` sit at the supply, and
the other enables within 0.1 mV of vss. These hold at all three corners.

The same deck toggles ``trim0`` with 0.2 ns edges and reads ``en0`` and
``enb0``, each loaded by 27 NMOS and 27 PMOS gates of 1/0.15 um and 0.15 pF
of wire. Edges are from 10 % to 90 % of the supply, and the delay is from
``trim0`` to ``en0`` at half the supply.

.. list-table:: Enable edges
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - en0 fall / rise (ns)
     - 0.80 / 1.07
     - 0.90 / 1.35
     - 0.73 / 0.95
   * - enb0 fall / rise (ns)
     - 0.62 / 1.02
     - 0.68 / 1.33
     - 0.57 / 0.89
   * - delay, slice off / on (ns)
     - 1.16 / 1.06
     - 1.55 / 1.36
     - 0.97 / 0.88
   * - largest step beyond vdd / below vss (mV)
     - 6.7 / 3.7
     - 7.3 / 4.9
     - 6.1 / 2.4

Every edge crosses 10 %, 50 % and 90 % of the supply once and is monotonic
between them, and the lines settle at the rails. The steps beyond the rails
come from gate-drain coupling in the drivers and stay below 8 mV, so the
2/1 um inverters were kept. The trim word is static, so the edges only set
how fast a slice switches.

Design notes
------------

- The first cut drew its unit current from the constant-gm core alone. That
  law loses 18 % from 27 C to -40 C (table above), the transconductors' tail
  over peak ratio falls with it, and IM3 was worst at the cold corner. The V/R
  core removes that dependence, and the blend leaves the choice of law to the
  transconductor's characterisation.
- The first cut took vcm and vcmi from a supply divider, so vcm moved by 67 mV
  between 1.8 and 1.7 V. Both are now a current times a resistor, and they move
  by at most 2.4 mV over the supply range.
- The second cut copied the V/R current into RCA and RCB, so vcm was
  V_GS(MV1) (RCA + RCB)/RV. The ratio cancels the resistor corner but
  V_GS(MV1) does not, because MV1's current goes as 1/RV. vcm reached 1.286 to
  1.323 V at ss with low passives and fell to 1.100 V at ff with high passives
  (crossed corners note). The bandgap's current also goes as 1/R, but V_BE
  moves by only kT/q ln(1.45), about 10 mV, over the same span, and dV_BE not
  at all.
- QG1 and QG2 are the 0.68 um PNPs rather than the 3.4 um ones because their
  V_BE is about 80 mV higher at the same current. The OTA's inputs sit at V_BE,
  0.64 V at 85 C, and the low-threshold pair then leaves its tail 0.21 to
  0.23 V at 85 C and 1.7 V (ss and ff). With nfet_01v8 in the pair the tail
  kept only 0.10 to 0.16 V and fell out of saturation.
- The reference's PMOS devices run at less than half the cores' density, which
  keeps ``gb`` at 0.47 V at 1.7 V and -40 C and gives the pair 0.16 V of
  V_DS there at ss and 0.14 V at ff. The OTA loads match that density, so ``dk`` sits within 40 mV
  of ``gb`` and the pair's systematic offset is below 0.7 mV everywhere.
- At ss, 1.7 V and -40 C, the PMOS gate ``g`` sits at 0.39 V and the OTA tail
  node near 0.25 V, so MA2 has only 0.13 V of V_DS. The OTA still holds
  ``vb`` within 1.3 mV of ``va`` (0.14 % of the current) in a SPICE
  prototype of the same sizes. Doubling the width of the PMOS mirrors added
  35 mV of margin but made the operating point need gmin stepping at ff, so it
  was not adopted.
- The V/R generator keeps the supply out of the current because the OTA holds
  both core branches at the same V_DS. The constant-gm core has no such loop
  and moves by 2.7 % over the supply range.

Not run
-------

- Mismatch samples: the OTA offset moves the V/R current by about 0.1 % per
  millivolt, and the blend's finger ratio sets a as drawn. The reference
  OTA's offset reaches vcm multiplied by (RCA + RCB)/RG1, about 8.4, so each
  millivolt of offset moves vcm by about 8 mV. The spread of that offset
  has not been simulated.
- The bias's own figures inside the channel: the channel benches run with
  it, but of the bias block's own figures they print only its two loop
  margins (Loops).
- The enable edges of the full channel: the deck loads only ``en0`` and
  ``enb0``, with lumped gates and wire.
