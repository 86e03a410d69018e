Counter co-simulation under trapezoidal integration
===================================================

To shorten the test-mode transient we tried the trapezoidal method in place of
Gear. The ``testmode`` run at tt then stopped with "time reversal in Icarus Shim
VPI" three times, although the count still came out near the right value.

Cause
  ngspice rejects and retries more steps under the trapezoidal method, and
  d_cosim had already handed the rejected time to Icarus, which cannot go back.

Fix
  The test-mode decks keep Gear, and the bench treats any such error line as a
  failed run. The reference clock's edges went from 2 ns to 5 ns instead: in
  25 us trials at tt, both under the trapezoidal method, that took the run from
  4 min 20 s to 3 min 29 s on one core.
