Test-mode cells
===============

Design
------

``etalif_testosc`` holds the three parts that make node 5 oscillate in test
mode and turn the oscillation into a logic signal. All three are off when
``test`` is low, and then the cell draws only leakage and ``osc`` is low.

- **Negative conductance.** The cross-coupled pair M3A/M3B sits on
  ``n5p``/``n5n`` with a 4.2 uA tail (M2, a mirror of ``vbn``, switched by M1).
  In weak inversion it gives about 29 uS of -G, enough above the loss of the
  transconductors on node 5 and X4, and its saturation sets the amplitude. Its
  DC current is taken from node 5, so the ladder's loads supply it. The tail
  was 6 uA at Rt = 7 kohm and scales with 1/Rt to 4.2 uA at 10 kohm, which
  keeps the settled amplitude near 0.25 V peak differential.
- **Kick.** When ``test`` rises, the NOR of ``testb`` and the RC-delayed
  ``test`` (R1A, R1B and C1) gives a pulse of about 0.2 us on ``kick``. It
  turns on a 1 uA sink (M5 through M4) on ``n5p`` alone, so the oscillation
  starts from about 20 mV instead of from round-off.
- **Squarer.** The NMOS pair M6A/M6B compares ``n5p`` with ``n5n``. Only the
  ``n5p`` side has a load, the PMOS source M12 at half the tail current, so
  ``compare`` switches where the two sides carry equal current, at zero
  differential input. Two inverters and a NOR with ``testb`` drive ``osc``,
  which is high while ``n5p`` is above ``n5n``.

In normal mode M13 and M14 hold ``pbias`` and ``compare`` at vdd, so no gate
is left floating, and the NOR holds ``osc`` low.

Every mirror of ``vbn`` has L = 4 um and 4 um of width per 5 uA, as the
reference diode in the bias block (W = 4 um, L = 4 um at 5 uA).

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
   * - n5p, n5n
     - inout
     - ladder node 5 (the channel's outp and outn), common mode 1.20 V
   * - test
     - in
     - 1.8 V logic, high in test mode
   * - vbn
     - in
     - bias mirror gate line (5 uA in W = 4 um, L = 4 um)
   * - osc
     - out
     - squared oscillation, low when test is low

Sizes
-----

.. list-table::
   :header-rows: 1

   * - device
     - W/L (um)
     - note
   * - M3A, M3B
     - 16/1
     - -G pair, weak inversion at 2.1 uA each
   * - M2, M1
     - 3.36/4, 1/0.15
     - 4.2 uA tail and its switch
   * - M5, M4
     - 0.8/4, 1/0.15
     - 1 uA kick sink and its switch
   * - R1A, R1B, C1
     - 0.35 x 227 each, 20 x 20 MIM
     - about 420 kohm and 0.8 pF
   * - M6A, M6B
     - 4/1
     - comparator pair
   * - M8, M7
     - 4/4, 1/0.15
     - 5 uA comparator tail and its switch
   * - M10, M9, M11, M12
     - 2/4, 1/0.15, 2/2, 2/2
     - 2.5 uA PMOS bias and the comparator load
   * - logic
     - 0.42/0.15 nfet, 0.84/0.15 pfet
     - the NOR on the RC uses L = 0.5 um to limit its crowbar current

The cell holds 30 MOSFETs (19 nfet_01v8, 11 pfet_01v8), 2 res_high_po
resistors, 1 cap_mim_m3_1 capacitor and 4 wire load estimates.

Block results
-------------

``testosc_osc.sp`` puts the cell on a resonator of ideal elements scaled to
node 5 at Rt = 10 kohm: 3.28 pF differential (C5), 631 uH and 100 kohm, centred
at the bias block's vcm through a testbench buffer and the inductor and
resistor halves, which also carry the pair's DC current. The 100 kohm loss stands for the ladder's own loss on node 5. It is
the first cut's channel scaled from Rt = 7 kohm, where a 6 uA tail settled at
0.25 V, and 4.2 uA on this resonator settles at the same level (Q = 7.2 at
3.50 MHz). ``test`` rises at 1 us in 2 ns. ``testosc_off.sp`` holds ``test`` low
while sources put 0.3 V peak differential at 3 MHz on node 5 around vcm. Both
decks take ``vbn`` and vcm from a bias block at code 7 on a supply of its own
(its unit current is 5.02, 4.08 and 6.36 uA at tt, ss and ff), so the supply
current is the test cells' alone. Each deck runs as
``python3 -m etalif.blocks benches/blocks/DECK.sp --corner C``.

.. list-table::
   :header-rows: 1

   * - figure
     - deck
     - tt
     - ss
     - ff
   * - start-up, test rising to 90 % of the settled envelope (us)
     - testosc_osc.sp
     - 2.98
     - 3.57
     - 2.67
   * - kick length, kick above half the supply (us)
     - testosc_osc.sp
     - 0.20
     - 0.24
     - 0.17
   * - largest node-5 swing during the first 0.6 us (mV)
     - testosc_osc.sp
     - 21.2
     - 8.3
     - 42.9
   * - settled amplitude, peak differential (V)
     - testosc_osc.sp
     - 0.247
     - 0.196
     - 0.319
   * - oscillation frequency from osc's rising edges (MHz)
     - testosc_osc.sp
     - 3.4624
     - 3.4611
     - 3.4632
   * - offset from the resonator's own 3.4984 MHz (%)
     - testosc_osc.sp
     - -1.03
     - -1.07
     - -1.01
   * - osc duty cycle (%)
     - testosc_osc.sp
     - 49.8
     - 50.2
     - 49.5
   * - supply current, test low (uA)
     - testosc_osc.sp
     - 0.0003
     - 0.00002
     - 0.034
   * - supply current, test high (uA)
     - testosc_osc.sp
     - 7.63
     - 5.93
     - 10.53
   * - DC current taken from node 5, test high (uA)
     - testosc_osc.sp
     - 4.08
     - 3.26
     - 5.21
   * - highest osc with test low (V)
     - testosc_off.sp
     - 4e-9
     - 1e-9
     - 1.4e-6
   * - supply current with test low and a signal on node 5 (uA)
     - testosc_off.sp
     - 0.0003
     - 0.00006
     - 0.035

The frequency offset corresponds to about 70 fF of differential capacitance
that the cell adds to node 5, which belongs to C5.

Design notes
------------

- The first kick (1 uA for 0.13 us) gave only 11 mV, because a pulse that is a
  large part of a period excites the fundamental weakly, and start-up took
  8.5 us at tt. The first cut then used 2 uA for about 0.15 us. At Rt =
  10 kohm the node impedance is higher, so 1 uA for 0.2 us gives 8 to 43 mV
  over the corners with the bias block's current.
- With W = 4 um the pair was not deep in weak inversion and grew slowly. At
  W = 16 um it has the most gm per microampere, and the growth depends on the
  damping of the real ladder, so the channel bench must confirm the start-up
  time.
- On an ideal resonator the first cut's 2.5 uA tail settled at 0.32 to
  0.34 V, but in the channel the transconductors add loss at node 5 and X4,
  and 2.5 uA did not oscillate at all. The tail then went to 6 uA, which
  settled near 0.25 V in the channel. That is why the block resonator now
  carries the channel's loss instead of Q = 25: on Q = 25 the 4.2 uA tail
  settles near 0.9 V and says little about the channel.
- The comparator has no PMOS diode load because, as in the IF amplifier's
  common-mode amplifier, a PMOS diode at ss sits only about 30 mV above the
  source of an NMOS pair whose gates are at 1.2 V.

The tail follows the bias block's unit current, so the settled amplitude
spreads from 0.20 V at ss to 0.32 V at ff on this resonator. The channel's
own amplitude and start-up are in the ``testmode`` bench.

Not yet run: mismatch samples, so the comparator offset and its effect on the
duty cycle are not shown.
