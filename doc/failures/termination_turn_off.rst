Slow test-mode start with the local tail line
=============================================

With the transconductor's tails on a local low-density line (``vtail``), the
test-mode oscillation at tt took about 15 us to start, against 5 us for the
cell before it. The kick at ``test`` was lost, and growth began only some
5 us later.

Cause
  In test mode the bias pulls the load termination's ``vbn`` to vss. That
  stopped the current into the ``vtail`` diode, but the tails' gate charge
  then drained only through the diode itself, which slows exponentially as it
  leaves strong inversion. A scratch run of the termination cell alone with
  ``vbn`` switched to vss (tt) left 5.7 % of the core tail current after 1 us
  and 1.7 % after 3 us, which is still about 13 uS of conductance on node 5,
  as much as the test cells' negative conductance.

Fix
  A ratioed inverter senses ``vbn`` (``Msense_off``, a quarter of the
  reference, against a 0.3 uA pull-up) and drives ``Mclamp_off``, which pulls
  ``vtail`` to vss as soon as ``vbn`` falls. The same scratch run then shows
  the core tail below 0.1 nA 1 us after the switch at tt and ss, and the
  ``gm_cells`` deck gives the same Gm and tail currents as before.
