Test-mode transients slowed by the extracted core
=================================================

With the sign-off's own extraction of the L2 core in the channel, one
test-mode transient at tt ran for more than 726 s of CPU before we stopped it,
against 266 s on the schematic core. CI could not have held its time budget.

Cause
  Magic extracts every finger of a multi-finger transistor as a device of its
  own, so the core brought 1192 transistors where its schematic has 276, and
  the channel's transistor count nearly doubled. The extraction also holds
  5538 coupling capacitors, 4391 of them under 1 fF.

Fix
  ``layout/merge_fingers.py`` (``make extracted``) joins each transistor's
  parallel fingers into one device with its finger count, total width and
  summed junction areas, and moves each coupling under 1 fF to ground on both
  of its nets, so every net keeps its total capacitance. The channel's
  configuration names the result as the core's extraction. Run alone at tt,
  the transient then took 295 s, and with the fingers joined but every
  coupling kept it took about 380 s.

A first version of the resized capacitor arrays left the dummy units of the
arrays' central holes floating. The channel's operating point then needed gmin
stepping on those nets. The hole dummies are now tied to the buses beside
them.
