Edge at 1.7 V and 85 C low on the extracted core
================================================

The first sign-off run with the channel on the extracted L2 core (``.ci/run``
on commit b3b0510) missed the project's own row ``edge_hot_low_supply`` at ss:
2.728 MHz against 2.76. Every trimmed edge sat 1.5 to 2.1 % below 3.0 MHz
(2.954, 2.937 and 2.950 MHz at tt, ss and ff), and the prediction error at ss
had grown from 2.75 to 3.57 %.

Cause
  The trim constants came from a calibration on the schematic core. The
  extracted core carries its own wiring capacitance and the resized arrays,
  which lower the normal-mode edge at code 7 (2.954 against 2.999 MHz at tt)
  while the oscillation that the counter sees moves less (a count of 110 in
  both). rho, the ratio of the two, fell from 0.853 to 0.840, so the procedure
  predicted every edge 1.5 % high and chose a code one step low at ss.

Fix
  ``make calibrate`` now runs on the extracted core, as the channel's
  configuration does, and gave rho 0.840 from the count and a slice exponent
  of 1.115. ``etalif/trim.py`` holds both.
