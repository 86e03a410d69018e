Counter co-simulation and the reference clock's edges
=====================================================

To shorten the test-mode transient we slowed the reference clock's edges from
2 ns to 5 ns, first with the trapezoidal method and then with Gear. Both
full-length runs at tt printed "time reversal in Icarus Shim VPI" three times,
which voids them, although the count still came out within one of the right
value. A ``signoff run`` of the trim bench with 5 ns edges and Gear showed it at
tt and in all five mismatch samples, but not at ss. Trials of 25 us, which end
before the counter's window, showed none.

Cause
  ngspice rejected and retried time steps that d_cosim had already handed to
  Icarus, which cannot step back. We did not find why the slower edge makes
  that more likely.

Fix
  The test-mode decks keep Gear and 2 ns edges, with which the first full
  ``signoff run`` (eleven test-mode transients) printed no such error, and the
  bench treats any error line as a failed run. The transient stays near 10 min
  at tt on one core.

The error came back once the reference clock became a digital source
(``doc/failures/testmode_time.rst``). Every run at tt printed it once, 2.2 ns
before the stop, where the counter sets ``done`` and the count.

Cause
  Steps now pass over clock edges, so the counter's outputs fell inside an
  accepted analog step, more than ``d_cosim``'s output delay (1 ns by
  default) before its end. ``d_cosim`` then cuts the step short at the
  output, but Icarus had already run to the end of the step, and the next
  step started behind it.

Fix
  The ``d_cosim`` model line sets ``delay=20n``, which is longer than the
  largest step of the test-mode deck (10 ns). An output then always falls
  after the step that made it, and the step is never cut. The outputs reach
  ngspice 20 ns after the clock edge, which no bench reads. The runs at tt,
  ss and ff printed no error, nor did the sign-off runs since. The decks
  have since moved from Gear to the trapezoidal rule, which the digital clock
  allows (``doc/failures/testmode_time.rst``).
