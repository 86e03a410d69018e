Drawn core with the L = 1.5 um loads
=====================================

When the transconductor's loads went from L = 2 to L = 1.5 um, the first
redraw of the L2 core failed twice before it passed.

Metal1 spacing in the n3 variant
  Cause: the load stripes' pitch fell from 2.29 to 1.79 um, and one load
  stripe's stub up to its track landed 0.07 um from a load resistor's pin
  coming down to its own track (KLayout m1.2 and Magic met1.2 at one place).
  The script places pins without checking them against each other, so only
  DRC saw it.
  Fix: the load row starts 2.25 um into each slice instead of 2.0 um, which
  clears every variant. ``signoff run signoff/etalif_gyr2.toml`` then passed
  DRC, LVS, extraction and its layout fault.

No room for the stub of cmo
  Cause: a two-finger replica diode at the 1.79 um pitch left the cmo track
  2.39 um long, with the cmo lane across its middle, and the port stub keeps
  clear of every lane, its own net's too.
  First fix, undone: four fingers of 2.87 um made the track long enough, but
  fingers that narrow did not match the loads. The output common mode sat
  40 mV low at tt (``gm_cmfb``), and the stability bench found node 3's joint
  loop not negative at 1 kHz.
  Fix: two single fingers of 5.74 um, 1 um apart, about a load finger's
  width. The common-mode error is -2.7 mV at tt.

Both fixes work around the script rather than mend it: a pin check against
the other rows' pins, and a stub that may share its own net's lane, would be
the general changes, and neither was made.
