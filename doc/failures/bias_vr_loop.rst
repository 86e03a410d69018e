Bias V/R loop near oscillation
==============================

The OTA MA1 to MA5 holds ``vb``, the top of RV, equal to ``va``, the gate of
the diode MV1, by driving the PMOS gate line ``g``. Its loop had 5 to 9 deg of
phase margin, and with a small wire load on ``vb`` it oscillated.

Symptom
  The schematic carried no wire load on ``g`` or ``vb``. Broken at ``g`` with
  Middlebrook's double injection, in a deck of the bias block alone with the
  channel's loads on ``vbn`` and ``vcm``, the loop crossed unity at 16 to
  24 MHz with 5.0 to 9.1 deg of margin (tt, ss and ff, ss at 1.9 V and ff at
  1.7 V and -40 C). With the wire-load estimates that the cell now carries
  (40 fF on the gate line, 20 fF on ``vb``) the stability bench gave
  -0.9 deg at tt in the whole channel, and a 200 nA, 20 ns pulse into the OTA
  output of the bias block alone at tt still rang at 21 mV peak to peak 3 to
  4 us later. The ringing would modulate every tail current in the channel.
  The start-up rows could not show it, and the bias note listed the loop as
  checked only by a step into a prototype.

Cause
  CG (10 x 10 um MIM, about 0.2 pF) with about 0.6 pF of PMOS gate on ``g``
  put the crossover near 20 MHz. The second pole sits at ``vb``, where RV
  (about 190 kohm) meets the gate of MA1, its own capacitance and the wire,
  a few MHz, so the phase had already turned at the crossover.

Fix
  CG is 50 x 50 um (5 pF). In the bias block alone with the channel's loads,
  CG of 20, 30, 40 and 45 um gave 22 to 25, 42 to 45, 56 to 60 and 61 to
  65 deg at tt, ss (1.9 V, -40 C), ss (1.7 V, 85 C), ff (-40 C) and ff
  (1.7 V, -40 C). With 50 um the stability bench gives 67.2, 67.6 and
  67.1 deg at tt, ss and ff, and 65.7 to 68.8 deg at every crossing. The
  pulse no longer rings. The start-up bench gives 4.19, 4.78 and 3.59 us
  after a 1 us ramp against 4.14, 4.74 and 3.54 us before, because MSV3 and
  the OTA slew the larger capacitor in well under a microsecond.

  The reference loop, broken at ``gb`` the same way, keeps 66.5 to 72.5 deg
  and was not changed.
