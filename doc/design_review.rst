Design review
=============

The architecture (ETALIF architecture) was reviewed before design work by reviewers who had no part in it.
They worked concrete cases by hand (headroom, range, stability and start-up at
the worst corner, the logic's sequences, the CPU time of the longest run) and
reported only faults they could show. A second reading of the architecture and the
specification added cases R1 to R5, again without simulation. After the first
cut, its netlists, benches and notes were read the same way (cases R6 to R12),
and the second revision of the architecture was reviewed by a reviewer who
had no part in it (cases DR11 to DR15). The table keeps each fault, how
serious it was, the fix, and the test or run that covers it. The crossed
corners that the ranges allow are in ``doc/crossed_corners.rst``.
Where a run is named, the figure comes from ``signoff run`` on
``signoff/etalif.toml`` unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Tails of 60 uA per side against a 76 uA per-side peak in L4 gm1 at tt;
       five cells clip and the channel gives about -28 dBc.
     - blocking
     - Each tail is sized per side at 1.4 times its own two-tone peak
       (``etalif.prototype`` prints them), with Rt raised to 7 kohm.
     - ``im3`` bench at every corner; block deck ``benches/blocks/gm_im3.sp``
       prints the peak-to-tail ratio.
   * - DR2
     - At ss, 1.7 V, -40 C and code 15 a current trim left the tail with
       -0.02 to 0.06 V against a V_DSAT of 0.12 V.
     - blocking
     - V_CM of 1.20 V for the ladder and a slice trim that keeps the overdrive
       fixed at every code.
     - Block decks print the smallest V_DS - V_DSAT of each stack; the ``im3``
       and ``trim`` benches run at ss.
   * - DR3
     - A binary tail-current DAC gave Gm steps of 6 to 8 % near the ff code, so
       the edge error summed to 9.3 to 10.8 %.
     - serious
     - Binary slices of 1, 2, 4 and 8 units on a 25-unit core, each with its
       own pair, tails, degeneration and loads.
     - ``trim`` bench at every corner; ``benches/blocks/gm_gain.sp`` sweeps Gm
       against code.
   * - DR4
     - The kit's RC corners and the temperature drift were misquoted.
     - minor
     - MIM units of 20 um or more, and the trim range of DR3.
     - ``edge_untrimmed`` row printed at every corner.
   * - DR5
     - A PMOS termination switch has no gate drive at ss, so the ladder rings
       with Q near 25.
     - blocking
     - The load termination is a ninth transconductor with its output tied to
       its input; test mode turns off its tails, and with them its
       common-mode amplifier and loads.
     - ``trim`` and ``function`` benches at ss.
   * - DR6
     - A 5 uA -G tail settles node 5 at 0.44 V peak and shifts f_osc by up to
       -17 % across corners.
     - serious
     - A weak-inversion -G pair with a 2.5 uA tail, settling near 0.25 V.
     - ``testmode`` bench prints the amplitude and the prediction error at
       every corner.
   * - DR7
     - With no mismatch the oscillation starts from round-off, in 23 to 28 us
       at ss or never.
     - serious
     - A one-shot kick in the IP sinks 1 uA from one side of node 5 for about
       0.2 us after ``test`` rises.
     - ``oscillation_start`` row at every corner.
   * - DR8
     - A dead part gave a count of 0 and still got a code; a count over 511
       wrapped and read as a slow part.
     - serious
     - The counter saturates at 511 and sets ``overflow``; ``etalif.trim``
       refuses a count without ``done``, with ``overflow`` or ``fail``, or
       outside 75 to 165 (the range of the 256-cycle window).
     - ``tests/test_trim.py``; the counter testbench runs with no oscillation
       and with ``test`` dropped mid-window.
   * - DR9
     - Two common-mode loops of gain 30 on one node: 10 mV of offset moves
       75 uA, more than a load carries, so one loop dies in a mismatch sample.
     - serious
     - Diode-loaded common-mode amplifiers with a gain near 4, so a loop is
       near 2 mS and 10 mV moves about 10 uA.
     - ``edge_mismatch`` samples; the load-current split on shared nodes is
       not printed yet (pending).
   * - DR10
     - A two-tone of the specified level near 3 MHz puts 0.25 V per side on
       node 1 and X2.
     - minor
     - The swing budget is stated at the IM3 frequencies; the largest input
       near 3 MHz is 40 mV per tone.
     - ``python3 -m etalif.prototype`` prints it; the datasheet is pending.
   * - R1
     - A constant-gm bias gives I proportional to 1/(mu R^2), so the
       tail-to-peak ratio follows 1/(mu R) and falls near 1.0 at -40 C on a
       typical part; IM3 may reach -39 dBc where no corner looks.
     - serious
     - The tails follow half a V/R and half a constant-gm current, which
       holds k within 10.6 % from -40 to 85 C, and k is 2.3 at 27 C. The
       first cut gave -24.9 and -24.4 dBc at -40 C on tt and ff; the rebuilt
       channel gives -43.0 and -40.5 dBc.
     - ``im3_cold`` row of ``signoff/etalif.toml``, tt and ff at -40 C (met).
   * - R2
     - At 1.7 V and 85 C the hot bias current raises the PMOS load's V_DSAT to
       about 0.31 V, so a trimmed fast part leaves saturation at the positive
       peak.
     - serious
     - Open at ff. Load degeneration is sized at the highest unit current
       (ff, 85 C) and the loads keep 53 mV at the X4 peak there
       (``gm_headroom``), but IM3 at ff, 1.7 V and 85 C is -35.3 dBc (first
       cut -32.6); ss gives -43.9 dBc.
     - ``im3_hot_low_supply`` (pending at ff) and ``edge_hot_low_supply``
       rows, ss and ff at 1.7 V and 85 C.
   * - R3
     - Reading the slice law as edge proportional to units picks code 0 for a
       code-7 edge of 3.77 MHz, where code 1 is right.
     - serious
     - ``etalif.trim`` uses edge(code) = edge(7) ((25 + code)/32)^1.1.
     - ``tests/test_trim.py`` checks the 3.77 MHz case.
   * - R4
     - The drawn core holds C_X but not C1 and C3, whose ratio to C_X sets the
       response.
     - serious
     - C1, C3 and C_X from one unit capacitor in common-centroid arrays inside
       the drawn core.
     - Pending with the drawn gyrator.
   * - R5
     - With floating ladder capacitors the common mode sees about 1 pF per
       side, and an 8 uA amplifier's pole near 10 MHz leaves about 10 deg of
       phase margin.
     - blocking
     - 0.5 pF of MIM from each output to the load-gate line of every cell, a
       fast common-mode path whose differential share (0.25 pF) the ladder's
       capacitors absorb. The loop on node 5 shows 69 to 74 deg.
     - ``stability`` bench at every corner (``gm_cmfb_stability`` row).
   * - R6
     - ``benches/startup.sp`` took 90 % of whatever current was finally
       reached as its target and clamped a negative time to 0, so a bias
       stuck near zero passed (the slow ramp read 0 us).
     - serious
     - A third bias copy on a steady supply, seeded into its live state by
       .nodeset, gives the expected load current, and the target is 90 % of
       it. The figure runs from the supply reaching 90 % to the last instant
       the current is still short of the target, and the last crossing must
       exist, so a bias that never gets there voids the run. The planted
       fault ``bias_startup_open`` (the start-up pull-down's drain left
       open) stalls the fast copy at 34 to 43 % of the target, where the old
       bench passed it at 9.0 to 10.0 us.
     - ``startup`` bench at every corner (4.15, 4.75 and 3.53 us at tt, ss
       and ff); the ``bias_startup_open`` fault.
   * - R7
     - The im3 bench's peak-to-tail figures were the prototype Gm times the
       measured swing over the prototype tail, so they could not show a
       starved tail (ff looked worst while it had the best IM3).
     - serious
     - ``etalif.channel.twotone`` reads each cell's tail in the transient
       just before the tones start and its peak signal current from the pair
       currents after the tones settle.
     - ``im3`` bench at every corner (``tail_N_ua``, ``peak_to_tail_N``).
   * - R8
     - The loops were shown only on isolated copies, each with a bias of its
       own. In the channel ten loops share one ``vbn`` line and one ``vcm``
       line, and node 1 carries the IF amplifier's loop and a gyrator cell's
       loop, which can disagree by 11 to 21 mV.
     - serious
     - The ``stability`` bench breaks every loop where it closes in the
       whole channel, with one bias block. On each shared node the two
       loops are broken together, the IF amplifier's common-mode loop with
       L2's gm2a on node 1. It prints the load-current split of both cells
       on every shared node (at most 1.3 % of a tail). See
       ``doc/loops.rst``.
     - ``stability`` bench at every corner: at least 83.9 deg on the
       transconductor loops, 75.1 deg on the buffer loop and 116.8 deg on
       node 1.
   * - R9
     - The sense pairs of the common-mode loop steered fully at about
       +-0.1 V while the IM3 test puts +-0.15 to +-0.23 V per side on the
       ladder nodes, so the loop gain collapsed at each peak.
     - serious
     - Sense pairs degenerated by 180 kohm with their drains on vdd, linear
       over +-0.3 V per side. At the X4 peak plus 12 % the loop keeps 26.8,
       25.4 and 27.2 dB of its 27.8, 27.1 and 27.9 dB at rest (tt, ss, ff),
       with 80.7, 84.8 and 78.2 deg of phase margin.
     - ``benches/blocks/gm_cmfb.sp`` at tt, ss and ff.
   * - R10
     - No noise breakdown existed.
     - serious
     - The trim bench prints the five largest contributors and the power sum
       of each block and ladder device group at 1 MHz from the .noise
       device listing. The design note tabulates them.
     - ``trim`` bench at every corner (``noise_top1_nv`` to
       ``noise_top5_nv``, ``noise_xifa_nv``, ``noise_xladder_*_nv``).
   * - R11
     - vcm was 0.666·vdd (1.133 V at 1.7 V) while the block decks assumed
       1.20 V.
     - serious
     - vcm and vcmi come from the current of a current-mode bandgap in two
       res_high_po resistors, so they follow neither the supply nor the
       resistor corner: 1.194 to 1.201 V and 1.152 to 1.159 V over the
       corners, -40 to 85 C and 1.7 to 1.9 V, and 1.193 to 1.204 V with the
       passives crossed against the process. A first fix took them from a
       copy of the V/R current, which put vcm at 1.29 to 1.32 V at ss with
       low passives. Block decks instantiate the bias block and take its vcm.
     - ``benches/blocks/bias_levels.sp`` at tt, ss and ff; every kept block
       deck checks the bias block's reference current.
   * - R12
     - The counter waited a fixed 384 cycles and sampled ``osc`` on the
       reference clock, so every test-mode run lasted 67 us and an
       oscillation above 8.18 MHz counted into the accepted range.
     - serious
     - An oscillation-valid detector opens a 256-cycle window after 32
       consecutive edges, and ``done`` with ``fail`` ends a run whose window
       has not opened 40 us after ``test``. ``osc`` is counted on both of its
       own edges and the sum is taken back after a 40-cycle drain. The trim
       procedure refuses ``fail``. The test-mode run starts from the settled
       operating point and stops at ``done``, about 23 us after ``test`` at
       tt.
     - ``counter_rtl`` bench (12 MHz counts 375, 20 MHz overflows); the
       ``testmode`` and ``trim`` benches at every corner.
   * - DR11
     - At Rt = 10 kohm the cells' peak currents add to 323 uA per side, so
       k = 2.4 needs 1.55 mA and the channel reaches 4.05 mW.
     - blocking
     - The cell study chose the pair at k = 2.3 and Rt = 10 kohm: 1.49 mA of
       tail current, about 3.1 mW for the nine cells with their tail lines
       and loops. The IF amplifier draws 0.83 mW and the bias 0.06 mW.
     - ``power`` row at tt; ``benches/blocks/gm_cells.sp`` and the cell
       study in ``doc/gm_cell.rst``.
   * - DR12
     - X4 swings +-0.20 V per side at tt and +-0.23 V at the fast corner's
       gain, so at ff, 1.7 V and 85 C the loads on X4, node 3 and X2 fell
       below 50 mV of margin with a 0.1 V series resistor.
     - serious
     - Load resistors sized for the X4 peak plus 12 % at the highest unit
       current (ff, 85 C). Every tail, pair and load of the cells on X4,
       node 3, X2 and node 5 keeps at least 53 mV at tt and at 1.7 V on ss
       and ff at -40 and 85 C (53 mV on the loads driving X4 at ff, 1.7 V,
       85 C).
     - ``benches/blocks/gm_headroom.sp`` at tt, ss and ff with
       ``--vdd 1.7 --temp 85`` and ``--temp -40``.
   * - DR13
     - With 0.15 V of degeneration at its 178 uA peak the IF amplifier's M3
       keeps about 0.08 V of V_DS at ss and -40 C.
     - serious
     - M3 and M4 carry only 35 mV of degeneration, made possible by moving
       vcmi to 1.16 V. M3 keeps 133 mV above V_DSAT at the IM3 peak at ss,
       1.7 V and -40 C (104 mV at tt, 55 mV at ff).
     - ``benches/blocks/ifa_headroom.sp`` at tt, ss and ff.
   * - DR14
     - With gm·Rs/2 near 2 a V/R tail lets Gm rise 7 to 11 % at -40 C, and the
       trimmed edge reaches 3.27 to 3.39 MHz.
     - serious
     - A blend of half V/R and half constant-gm current. At a held code Gm
       moves at most 3.8 % and k at most 10.6 % from -40 to 85 C over tt, ss
       and ff. No blend in eighths meets both 3 % and 10 %, so we keep the one
       that holds k and put the rest of the edge drift in the trim budget.
     - ``benches/blocks/gm_gain.sp`` at tt, ss and ff; the ``edge`` row at ss
       and the ``edge_hot_low_supply`` row at 1.7 V and 85 C.
   * - DR15
     - With a 20 us time-out from ``test``, a part that starts in 9 us at
       2.7 MHz needs 11.8 us more for 32 edges and was rejected, so ss got no
       trim word.
     - serious
     - The time-out is 40 us.
     - ``counter_rtl`` bench: ``osc`` starting 10 us after ``test`` at
       2.7 MHz ends with ``done``, no ``fail`` and a count of 85 (84.5
       expected), 34.4 us after ``test``.
   * - R13
     - At 85 C, code held, the channel gave 18.7 (tt) and 19.9 (ss) nV/rtHz,
       where no row ran.
     - serious
     - Follower sources on their own gate line, output mirror trimmed in half
       steps, load lengths by driven node.
     - ``noise_hot_low_supply`` and ``noise_hot_high_supply`` rows.
   * - R14
     - The bias V/R loop had 5 to 9 deg of margin, and with 20 fF on ``vb`` it
       rang without end.
     - serious
     - CG of 5 pF, and wire loads on ``g`` and ``vb``.
     - ``bias_vr_stability`` and ``bias_reference_stability`` rows.
   * - R15
     - With the longer loads, IM3 at tt, 1.7 V and 85 C was -39.6 dBc.
     - minor
     - Loads at L = 1.5 um, same W/L.
     - ``im3_hot_low_supply_tt`` row.
