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
  The counter now opens its window once the oscillation is valid and
  counts for 256 cycles (``doc/counter.rst``). The transient starts from the
  settled operating point with ``test`` rising at 1 us, and it stops when
  ``done`` rises, about 23 us after ``test`` at tt against 67 us before.

  Two simulator settings take most of the rest. With an XSPICE device in the
  circuit ngspice lowers trtol from 7 to 1 for the whole circuit, and the
  deck sets it back with ``set xtrtol=7``. The KLU solver (``options = "klu"``
  in the configuration) takes another fifth off. Run alone at tt, the same
  23 us transient took 462 s with trtol 1, 343 s with trtol 7 and 266 s with
  KLU as well, and the count moved by one (111 against 110). About two thirds
  of the remaining time points come from the reference clock's 2 ns edges,
  which are breakpoints: without the counter and its clock, and without KLU,
  the run took 136 s and 4623 time points against 343 s and 11964.

  The reference clock is now a digital source (``d_osc`` at 16.368 MHz)
  that feeds the counter without an analog node, so its edges are events and
  no breakpoints. The bridge that sampled it is gone from the counter's
  subcircuit. Alone at tt the transient took 157 s and 3543 accepted time
  points, with the same count of 110 (``ngspice -b`` on the test-mode deck of
  the ``trim`` bench).

  The deck now integrates with the trapezoidal rule. The Gear method was
  kept from the analog clock's trials (``doc/failures/cosim_time_reversal.rst``),
  and it damps the oscillation, so it needs more steps to hold its error. The
  same transient at tt took 97 s and 2569 accepted time points with the
  trapezoidal rule, with the same count of 110.
