Test-mode transients cut off at 30 minutes
==========================================

The first sign-off run of the rebuilt cells lost six of its eight ``trim``
runs: each stopped with "ngspice timed out after 30 minutes" in its
production test-mode transient (``signoff run`` with eight runs at once).

Cause
  The 67 us test-mode transient with the counter in d_cosim now simulates
  about twice as many devices as the first cut (69 MOSFETs and 23 resistors a
  transconductor against 41 and 5), and it took 15 minutes alone at tt and
  about 35 minutes with eight runs sharing the machine. The module that runs
  the benches gave every ngspice run 30 minutes, and the sign-off gave the
  bench 40.

Fix
  The test-mode transient gets 60 minutes and the ``trim`` and ``testmode``
  benches 75, and the transient saves only the output and counter nodes. The
  run time itself is not fixed: the counter's fixed 384-cycle wait and its
  512-cycle window set the transient's length, and the clock's 2 ns edges its
  step, so a whole sign-off run now takes over an hour on eight cores.
