Transconductor excess noise
===========================

The first rebuilt transconductor met its IM3 and common-mode targets but had
an excess-noise factor eps of 11.0 at tt, where the ladder needs about 3.5 to
reach 12 nV/rtHz with 10 kOhm terminations. Split tails gave 6.1 of it and the
bare PMOS loads 3.3, because the kit's nfet_01v8 shows drain thermal noise
near 2.2 times 4kT·gm and any undegenerated source carrying the tail current
reaches the output. We cut eps to 3.6 in the steps below, and then gave the
common tail back the headroom it had lost in the ladder.

Steps 1 to 4 ran on a hand netlist of the cell with an ideal 5 uA reference
and an ideal vcm, in copies of the ``gm_noise`` and ``gm_im3`` decks that we
did not keep. Gm was not yet trimmed to 100 uS there, so k and IM3 of those
steps are indicative. Steps 5 to 8 are the drawn cell on the kept decks with
the bias block.

Attempts
--------

1. Common tail, bare loads
   One tail per slice at twice the unit current, two Rs/2 resistors from the
   pair's sources to it. Tail noise became common mode and left the output
   (tail part of eps below 1e-20). eps fell to 4.5 at tt with the loads at 2.5
   and the degeneration at 0.96. The degeneration did not change, because two
   halves in series carry the same differential noise as one resistor.

2. Load degeneration of 0.15 V
   A res_high_po between vdd and each load group, load body on its source,
   and the cmo replica given the same drop. eps fell to 2.9 at tt (loads 0.54,
   load resistors 0.77). The tail then sat 12 mV into triode at the X4 peak at
   ss, 1.7 V and -40 C. The cause is the DC drop of the degeneration, which is
   I/(2 Gm) - I/gm, about 0.36 V minus the pair's I/gm at k = 2.3, far more
   than the two n·V_T of a pair in weak inversion. The tail node no longer
   swings, but it sits about 0.25 V lower than the split tails' drains did.

3. Wider, shorter pair and the replica
   A 6/1 pair per unit (against 2.25/2) lowered V_GS by about 45 mV at ss and
   -40 C, and its body on the tail node (an isolated p-well) by another 24 mV.
   The output common mode then sat 90 mV low at tt. The replica's resistor had
   been sized for the drop alone and not in the ratio of the load widths, and
   the short core resistors carry about 10 % head resistance. The fix sizes the
   replica resistor for zero common-mode error at tt with the replica diode at
   the loads' current density.

4. vcm at 1.25 V
   Moving vcm up by 50 mV gave the tail its margin back, but with 0.17 V of
   load drop the load kept only 25 mV at the X4 peak plus 12 % at tt, 1.8 V.
   The load side cannot give up 50 mV, so vcm stays at 1.20 V and the load
   drop came down to 0.10 V (eps 3.24 at tt, IM3 -55.5 dBc at k = 2.30, tail
   margin 50 mV at ss and -40 C).

5. Drawn cell, 2.92 x wtail loads and 0.10 V drop
   On the kept decks with the bias block, eps was 3.35 at tt and IM3
   -54.7 dBc. At ff, 1.7 V and 85 C the blended unit current is 25 % above its
   tt value (6.29 uA), the load drop and V_DSAT grow with it, and the load fell
   14 mV into triode at the X4 peak plus 12 %. IM3 collapsed to -46.3 dBc
   there (``gm_im3``, ff at 1.7 V and 85 C).

6. Drawn cell, 4.38 x wtail loads and 80 mV drop (kept)
   Loads 1.5 times wider and load resistors 0.8 times as long, with the
   replica scaled alike. The load keeps 21 mV at ff, 1.7 V and 85 C, and IM3
   there is -50.4 dBc. eps is 3.64 at tt, 3.73 at ss and 3.63 at ff
   (``gm_noise``), which is a little over the 3.5 target.

7. Tail headroom in the ladder
   The block decks had only tested the termination cell, which senses node 5
   (0.313 V). The drop across Rs/2 is about k times the cell's own input peak
   over two, so it grows with the swing of the node the cell senses. In the
   channel's operating point at tt the tails of the cells on node 3 and X2
   kept only a few tens of mV above V_DSAT, and both cells that sense X4 had
   their tails in triode before any signal. The L = 4 tails mirrored ``vbn``
   at the reference's density, with a V_DSAT near 0.18 V that bought nothing
   once the tail noise had become common mode. The load side had no headroom
   to give.

8. Low-density tail line (kept)
   Each cell now makes its own tail line. A copy of the reference current
   feeds an NMOS diode of W/L = 18.8/2, and the tails are L = 2 devices at
   that density, two fingers of wtail (7.1 to 11.8 um) per unit. Tail V_DSAT
   is 57 to 98 mV over the corners. The slices take the line through
   transmission gates and are pulled to vss when off, so the bias block's
   slice lines ``vbs0..vbs3`` are gone from the cell. Loads and load
   resistors keep their density and drop (1.095 wtail per unit and wtail/4
   wide). In ``gm_headroom`` every tail then keeps at least 71 mV and every
   pair 165 mV, at every node's peak plus 12 % on tt and on ss and ff at
   1.7 V, -40 C and 85 C.

   The first run of the new line raised the output common mode at ff, 1.7 V
   and 85 C from +21 to +39 mV, and IM3 there fell to -49.2 dBc. The replica
   current still came from narrow L = 4 copies of ``vbn``, whose drift over
   the corners had partly matched that of the old tails. Moving the four
   sense tails onto ``vtail`` at the tails' density (6.3/2, trimmed for 3 mV
   at tt) brought the error to +7 mV there, -22 mV at ss and +20 mV at ff. The
   load of the cells that drive X4 then keeps 53 mV at ff, 1.7 V and 85 C at
   the X4 peak plus 12 %, so no load degeneration had to be traded. eps is
   unchanged at 3.64 (tt), 3.74 (ss) and 3.62 (ff), and IM3 at ff, 1.7 V and
   85 C is -51.3 dBc. The line and the slice switches add 10 uA and 18 uW per
   cell.

9. Load drop by driven node (kept)
   Every cell had the load drop of the cells that drive X4, although four
   of the five ladder nodes have a smaller crest. A load resistor length per
   unit, ``lload``, was added to the cell with ``Rreplica`` following it, and
   ``gm_headroom`` gained a class for every driven node. At about 55 mV of
   load margin at each node's crest plus 12 % on ff, 1.7 V and 85 C the
   lengths are 224 um for the cells that drive X4, 243 um for node 3, 258 um
   for X2, 306 um for L4 gm2b (held by the test-mode amplitude on node 5),
   340 um for the termination and 370 um for node 1, against 192 um before.
   eps is 3.01 to 3.49 at tt (``gm_noise``). On the channel with the code held
   from 27 C, in a noise deck with the extracted core that we did not keep,
   the input-referred noise at 85 C and 1.7 V fell from 18.69 to 18.22
   nV/rtHz at tt and from 19.89 to 19.38 nV/rtHz at ss, 5 % of the noise
   power, and the ladder's share from 54.0 to 51.6 %.

   On the IF amplifier of that time, IM3 at ff, 1.7 V and 85 C (``im3``) rose
   from -36.7 to -35.7 dBc. The termination cell alone (``gm_im3``) lost
   3.0 dB there at 340 um, although its load kept 67 mV at the node's own
   crest, and only 0.2 dB at ff and 1.9 V. 50 mV above V_DSAT does not keep
   the load linear at that corner, so the headroom rule is not a linearity
   rule. With the schematic core, setting groups back to 192 um one at a time
   gave back 0.08 dB for L2 gm2a, 0.23 dB for the termination and L4 gm2b,
   0.26 dB for L4 gm1 and gm2a and 0.33 dB for L2 gm1 and gm2b.

10. Lengths held by IM3 (not kept)
    L2 gm2a kept 370 um and the termination took 260 um, the cells that drive
    X4 went down to 160 um and the others kept 192 um. That held IM3 at ff,
    1.7 V and 85 C at -36.7 dBc, but it kept only 1.0 to 1.2 % of the noise
    power (18.60 nV/rtHz at tt and 19.77 at ss in the same deck), and with the
    IF amplifier's trimmed mirror the channel stayed above 18 nV/rtHz at
    85 C (18.17, 18.10 and 18.26 at tt, ss and ff, 1.7 V).

    The IF amplifier's output mirror now follows half of each trim step, which
    lowers the fast corner's trimmed gain by about 0.9 dB and its swings with
    it. With that amplifier and the lengths of attempt 9, IM3 at ff, 1.7 V and
    85 C is -37.9 dBc in the ``.ci/run`` of commit 7848e3a, 1.2 dB better than
    before either change, so the lengths of attempt 9 are kept.

What limits it now
------------------

The load side sets eps. Its noise goes as k times the peak over the
degeneration drop, and the drop is bounded by the crest of the node each cell
drives at ff, 1.7 V and 85 C, where the bias block's current is highest, and
by IM3 at that corner. The remaining terms are the degeneration (1.05), which
is the price of a resistor-defined Gm, and the pair (0.39). A unit current
that holds at ff and 85 C would let the loads drop more. A lower vcm would
also give the loads room, but the tails of the cells that sense X4 keep only
50 mV at ff, 1.7 V and 85 C (``gm_headroom``), so they have none to give.
