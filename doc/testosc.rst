Test-mode cells
===============

Design
------

``etalif_testosc`` holds the three parts that make node 5 oscillate in test
mode and turn the oscillation into a logic signal. All three are off when
``test`` is low, and then the cell draws only leakage and ``osc`` is low.

- **Negative conductance.** The cross-coupled pair M3A/M3B sits on
  ``n5p``/``n5n`` with a 6 uA tail (M2, a mirror of ``vbn``, switched by M1).
  In weak inversion it gives -G of about 0.3/Rt, enough above the loss of the
  transconductors on node 5 and X4, and its saturation sets the
  amplitude. Its DC current is taken from node 5, so the ladder's loads supply
  it.
- **Kick.** When ``test`` rises, the NOR of ``testb`` and the RC-delayed
  ``test`` (R1A, R1B and C1) gives a pulse of about 0.15 us on ``kick``. It
  turns on a 2 uA sink (M5 through M4) on ``n5p`` alone, so the oscillation
  starts from about 20 mV instead of from round-off.
- **Squarer.** The NMOS pair M6A/M6B compares ``n5p`` with ``n5n``. Only the
  ``n5p`` side has a load, the PMOS source M12 at half the tail current, so
  ``compare`` switches where the two sides carry equal current, at zero
  differential input. Two inverters and a NOR with ``testb`` drive ``osc``,
  which is high while ``n5p`` is above ``n5n``.

In normal mode M13 and M14 hold ``pbias`` and ``compare`` at vdd, so no gate
is left floating, and the NOR holds ``osc`` low.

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
     - ladder node 5, common mode 1.20 V
   * - test
     - in
     - 1.8 V logic, high in test mode
   * - vbn
     - in
     - bias mirror gate line (5 uA in W=5 um, L=2 um)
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
     - -G pair, weak inversion at 1.25 uA each
   * - M2, M1
     - 2.5/2, 1/0.15
     - 6 uA tail and its switch
   * - M5, M4
     - 2/2, 1/0.15
     - 2 uA kick sink and its switch
   * - R1A, R1B, C1
     - 0.35 x 170 each, 20 x 20 MIM
     - about 340 kohm in all
   * - M6A, M6B
     - 4/1
     - comparator pair
   * - M8, M7
     - 5/2, 1/0.15
     - 5 uA comparator tail and its switch
   * - M10, M9, M11, M12
     - 2.5/2, 1/0.15, 2/2, 2/2
     - 2.5 uA PMOS bias and the comparator load
   * - logic
     - 0.42/0.15 nfet, 0.84/0.15 pfet
     - the NOR on the RC uses L = 0.5 um to limit its crowbar current

The cell holds 30 MOSFETs (19 nfet_01v8, 11 pfet_01v8), 2 res_high_po
resistors, 1 cap_mim_m3_1 capacitor and 4 wire load estimates.

Block results
-------------

``testosc_osc.sp`` puts the cell on a resonator of ideal elements: 4.68 pF
differential, 442 uH and 243 kohm (Q = 25 at 3.50 MHz), centred at 1.20 V
through the inductor and resistor halves, which also carry the pair's DC
current. ``test`` rises at 1 us in 2 ns. ``testosc_off.sp`` holds ``test`` low
while ideal sources put 0.3 V peak differential at 3 MHz on node 5. The decks
are written for tt and are changed for ss and ff as in the IF amplifier notes.

.. list-table::
   :header-rows: 1

   * - figure
     - deck
     - tt
     - ss
     - ff
   * - start-up, test rising to 90 % of the settled envelope (us)
     - testosc_osc.sp
     - 7.13
     - 6.85
     - 7.55
   * - settled amplitude, peak differential (V)
     - testosc_osc.sp
     - 0.335
     - 0.321
     - 0.344
   * - oscillation frequency from osc's rising edges (MHz)
     - testosc_osc.sp
     - 3.4771
     - 3.4771
     - 3.4769
   * - offset from the resonator's own 3.4993 MHz (%)
     - testosc_osc.sp
     - -0.64
     - -0.63
     - -0.64
   * - osc duty cycle (%)
     - testosc_osc.sp
     - 49.9
     - 50.3
     - 49.5
   * - supply current, test low (uA)
     - testosc_osc.sp
     - 0.0003
     - 0.00002
     - 0.034
   * - supply current, test high (uA)
     - testosc_osc.sp
     - 7.49
     - 7.08
     - 8.55
   * - DC current taken from node 5, test high (uA)
     - testosc_osc.sp
     - 2.24
     - 2.13
     - 2.32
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

The frequency offset corresponds to about 60 fF of differential capacitance
that the cell adds to node 5, which belongs to C5.

Design notes
------------

- The first kick (1 uA for 0.13 us) gave only 11 mV, because a pulse that is a
  large part of a period excites the fundamental weakly, and start-up took
  8.5 us at tt. The kick is now 2 uA for about 0.15 us, close to half a period.
  It reaches 26 mV by 1.5 us and start-up takes 7.1 us.
- With W = 4 um the pair was not deep in weak inversion and grew at
  tau = 1.35 us. At W = 16 um, tau is 1.1 us. The growth depends on the damping
  of the real ladder, so the channel bench must confirm the start-up time.
- On this resonator the 2.5 uA tail of the first cut settled at 0.32 to
  0.34 V. In the channel the transconductors add loss at node 5 and X4, and
  2.5 uA did not oscillate at all, so the tail is now 6 uA, which settles near
  0.25 V in the channel (see ``doc/failures/testmode_decay.rst``).
- The comparator has no PMOS diode load because, as in the IF amplifier's
  common-mode amplifier, a PMOS diode at ss sits only about 30 mV above the
  source of an NMOS pair whose gates are at 1.2 V.

Not yet run: mismatch samples, so the comparator offset and its effect on the
duty cycle are not shown. The cell has not yet run inside the channel.
