Edge 5.5 % low at code 7
========================

With the prototype's capacitors the typical corner gave an edge of 2.84 MHz at
code 7 (``testmode`` bench at tt, its AC run), so the trim started from code 10
and kept less range for the slow corner.

Cause
  The transconductors load every ladder node with their gate, drain and
  compensation capacitance, which adds to C1, C3, C5 and C_X.

Fix
  Every ladder capacitor is 5.5 % smaller (sides x0.972 in
  ``spice/etalif_ladder.sp``). The response kept its Butterworth shape within
  0.13 dB up to the edge. The trim constant rho was set from the same run
  (edge 2.835 MHz over an oscillation of 3.2295 MHz, 0.878).
