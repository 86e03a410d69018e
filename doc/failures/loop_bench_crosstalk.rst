Loop gains corrupted by a shared bias
=====================================

The first ``stability`` run gave 28 deg for the transconductor's common-mode
loop and 7 deg for the IF amplifier's, with a loop gain near 0 dB and -180 deg
over two decades, where the block decks with ideal references had shown 70 and
58 deg.

Cause
  All injection copies of the bench shared one ``etalif_bias``. The injected
  signals reached the 40 kohm common-mode reference lines through the gate
  capacitance of the common-mode amplifiers, so each copy disturbed the others.

Fix
  Every copy has a bias block of its own. The same run then gave 72, 76 and
  58 deg at tt. The common-mode lines of the channel are shared by all ten
  loops, so the bench was later replaced by one that breaks each loop inside
  the whole channel with its one bias block, driving one break at a time
  with every other source at zero (``doc/loops.rst``).
