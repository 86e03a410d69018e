Test-mode counter and trim procedure
====================================

In test mode the last gyrator oscillates, and the counter in ``rtl/etalif_counter.sv`` counts that
oscillation in its own clock domain over a window of the 16.368 MHz reference clock. The procedure
in ``etalif/trim.py`` turns the count into the 4-bit trim word.

Counter
-------

The counter has two clock domains. The reference domain (``clk``) holds the state machine, and the
oscillation domain counts ``osc`` on both of its edges, with one counter on the rising edge and one
on the falling edge. Every flop in both domains has the asynchronous active-low reset ``rst_n``.

A measurement runs through four states:

- ``ARM`` waits for a valid oscillation once the synchronised ``test`` is high. If the oscillation
  has not become valid 655 cycles (40.0 us) after the synchronised ``test``, the run ends in
  ``HOLD`` with ``done`` and ``fail`` set and a count of 0.
- ``WINDOW`` holds the enable of the oscillation domain high for 256 cycles (15.64 us).
- ``DRAIN`` waits 40 cycles (2.44 us) for the oscillation domain to stop, then captures the count.
- ``HOLD`` keeps ``count``, ``done``, ``overflow`` and ``fail`` for as long as ``test`` stays high.

Whenever the synchronised ``test`` is low the counter returns to ``ARM`` and clears ``count``,
``done``, ``overflow`` and ``fail``. A measurement that loses ``test`` is abandoned without
``done``, and the next rise of ``test`` starts afresh. During reset every output is 0.

Valid rule
~~~~~~~~~~

A toggle flop in the oscillation domain changes on every rising edge of ``osc``. It enters the
reference domain through a two-flop synchroniser and a third flop that detects its changes, so
each change seen is one period of ``osc``. We use these rules:

- A rising edge that comes more than 16 reference cycles (0.98 us) after the previous one starts a
  new run. So does the first rising edge after ``test``.
- The window opens when a run holds 16 periods, that is 32 edges.

An oscillation that stops or stutters therefore starts its run again, and one slower than about
1.02 MHz never becomes valid. The limit is measured through the synchroniser, so it is 16 cycles
within one cycle either way.

The toggle runs at half the oscillation frequency, so the detector sees every period below
16.368 MHz. Above that the sampled toggle aliases, and fewer periods are seen, which only delays
the window. Near twice the reference (about 31.7 to 33.8 MHz) the sampled toggle changes less often
than every 16 cycles, so the run ends with ``fail`` instead of ``overflow``. The trim procedure
refuses both.

The timeout of 40 us covers the 20 us start-up of the specification and a run at the lowest
untrimmed oscillation of about 2.7 MHz, with margin. In the testbench an oscillation at 2.7 MHz
that starts 20 us after ``test`` still opens the window.

Window and clock-domain crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two flops of the reference domain cross into the oscillation domain, each through a two-flop
synchroniser in the rising-edge and in the falling-edge half:

- ``window_open`` is high for the 256 cycles of ``WINDOW``. Each counter counts the edges at which
  its synchronised copy is high, and holds at 511.
- ``clear_counts`` is high in ``ARM`` and clears both counters while the enable is low. The run of
  16 periods that the window waits for gives its synchronisers the edges they need. The enable
  takes priority, because the two signals change on the same clock edge and their synchronisers
  can resolve an edge apart.

Both counters sample the same ``window_open``, so their sum is the number of ``osc`` edges in one
interval of 256 cycles. It is within one edge of 2 x f_osc x 15.64 us at any phase.

The count is read back without a synchroniser, because it is still when it is read. Each half of
the oscillation domain sees ``window_open`` fall within two of its own edges. ``DRAIN`` lasts 40
cycles, longer than two periods of the slowest oscillation the valid rule accepts (16 cycles), and
a stopped oscillation does not move the counters at all. At the end of ``DRAIN`` the sum is
captured, clamped at 511, and ``overflow`` is set if it reached 511. Note that an oscillation that
slows below about 1 MHz after the window opened could still be counting at the capture. Its count
is wrong in any case.

Count and range
~~~~~~~~~~~~~~~

- The count is 2 x f_osc x 15.64 us. One count is 32.0 kHz of f_osc, about 0.9 % at 3.5 MHz.
- The untrimmed range of 2.7 to 4.6 MHz gives counts of about 84 to 144.
- The count saturates at 511 for f_osc above 16.34 MHz and sets ``overflow``, so a fast part never
  wraps into a slow one.

Every oscillation the squarer can produce is counted edge by edge in its own domain, so it does
not alias into the accepted range.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``clk``
     - in
     - 16.368 MHz reference clock
   * - ``rst_n``
     - in
     - asynchronous reset, active low
   * - ``test``
     - in
     - test mode, starts a measurement when it rises
   * - ``osc``
     - in
     - squared oscillation, asynchronous to ``clk``, counted on both edges
   * - ``count[8:0]``
     - out
     - edges of ``osc`` in the window, saturating at 511
   * - ``done``
     - out
     - run finished, held while ``test`` is high
   * - ``overflow``
     - out
     - the count reached 511
   * - ``fail``
     - out
     - with ``done``, the oscillation did not become valid within 40 us

Timing of a run
~~~~~~~~~~~~~~~

The table follows a 3.5 MHz oscillation that the testbench starts 6 us after ``test``. Its first
rising edge comes half a period later.

.. list-table::
   :header-rows: 1

   * - Step
     - Duration
     - Time after ``test``
   * - ``test`` synchronised
     - 1 to 2 cycles
     - 0.1 us
   * - first rising edge of ``osc``
     -
     - 6.14 us
   * - run of 16 periods, plus 2 to 3 cycles of detector
     - 4.57 us
     - 10.9 us
   * - ``WINDOW``, 256 cycles
     - 15.64 us
     - 26.5 us
   * - ``DRAIN``, 40 cycles
     - 2.44 us
     - 28.9 us

``done`` rose 28.93 us after ``test`` in the testbench. A run without a valid oscillation ends
40.11 us after ``test``. The longest run that still counts opens its window in the last cycle of the
timeout, so ``done`` rises at most about 953 cycles (58.3 us) after ``test``.

ngspice model
-------------

ngspice runs the counter through ``d_cosim`` and Icarus. The wrapper ``etalif_counter_cosim`` in
``rtl/etalif_counter_cosim.sv`` has one input vector ``{clk, rst_n, test, osc}`` and one output
vector ``{fail, overflow, done, count[8:0]}``, because Verilator's ``vlnggen`` reorders ports and
``d_cosim`` maps the first node of an instance onto the most significant bit.

``spice/etalif_counter_cosim.sp`` holds the subcircuit::

   .subckt etalif_counter_cosim vdd vss clk_d rst_n test osc count0 count1 count2 count3 count4
   + count5 count6 count7 count8 done overflow fail

The reference clock ``clk_d`` is a digital node, driven in the benches by a ``d_osc`` at
16.368 MHz, because an analog clock's edges are breakpoints that cut every time step of the
channel's test-mode run. The other inputs pass through ``adc_bridge`` with a threshold of 0.9 V,
and the outputs through ``dac_bridge`` at 0 and 1.8 V. The bridges keep the XSPICE default delay of
1 ns. ``d_cosim`` delays the outputs by 20 ns, longer than the largest time step of the test-mode
deck, so that an output never falls inside a step that has already run
(``doc/failures/cosim_time_reversal.rst``). ``vdd`` and ``vss``
are not used inside, so the levels stay at 0.9 and 1.8 V at every supply corner.

The ``d_cosim`` model line needs the compiled wrapper's absolute path, because the path is resolved
from the folder the deck runs in. ``make build/rtl/etalif_counter_cosim_model.sp`` compiles the
wrapper to ``build/rtl/etalif_counter_cosim.vvp`` and writes the model line with the checkout's
absolute path. The subcircuit includes that file by a path relative to itself, which ngspice resolves
from the including file's folder, so a deck may include ``spice/etalif_counter_cosim.sp`` by any
path. ngspice lowercases the ``sim_args`` string, so the make rule refuses a checkout whose path
contains capitals.

Trim procedure
--------------

The procedure takes the oscillation frequency as f_osc = count / (2 x 15.64 us) and predicts the
normal-mode edge at code 7 as ``RHO`` x f_osc. The edge at another code follows the slice law

   edge(code) = edge(7) x ((25 + code) / 32) ^ ``SLICE_EXPONENT``

The exponent is above 1 because the load termination follows the trim while the source termination
R2 does not. ``RHO`` and ``SLICE_EXPONENT`` are taken at the typical corner alone, and the channel
design note (section Edge after trim) gives their values. The procedure returns the code 0 to 15
whose edge lies nearest 3.0 MHz.

It raises ``TrimError`` (a ``ValueError``) for a read-back that cannot give a code:

- ``done`` low, ``fail`` set (the oscillation never became valid) or ``overflow`` set
- a count outside 75 to 165 (f_osc of 2.40 to 5.27 MHz), which covers a dead oscillator (0)
- a count above 511, negative, not an integer or not a number (``None``, ``x``, ``1z0``, 12.5)
- a ``done``, ``overflow`` or ``fail`` flag other than 0 or 1

From the command line, ``python3 -m etalif.trim 110 --done 1 --overflow 0 --fail 0`` prints the code
(7 with the shipped constants). ``--done``, ``--overflow`` and ``--fail`` default to 1, 0 and 0. A
refused read-back prints the reason on stderr and exits with status 1.

Verification
------------

``benches/counter_rtl.sh`` compiles and runs the two Icarus testbenches from the project root and
prints ``failures`` and ``unknown_outputs``. ``tests/test_counter.py`` runs the same testbenches,
checks synthesis in Yosys (``read_slang``, ``synth -top etalif_counter``) for latches and runs
``tests/cases/counter_cosim.sp`` in ngspice, once as written and once with ``osc`` held low.
``tests/test_trim.py`` holds codes worked out from the slice law at ``RHO`` = 0.85 and an exponent
of 1.1, both sides of three code boundaries, and the refused read-backs, ``fail`` among them.

The self-checking testbench drives ``osc`` from a behavioural oscillator with a ``real`` period and
checks each run against figures computed in the bench: the count within one edge of
2 x f_osc x 256 / 16.368 MHz (or 511 with ``overflow``), ``fail`` clear, and ``done`` within the
time the valid rule allows. The runs without a valid oscillation must end with ``done`` and
``fail`` 655 cycles after the synchronised ``test``. These are the results of
``sh benches/counter_rtl.sh``, which reported ``failures = 0``:

.. list-table::
   :header-rows: 1

   * - Case
     - f_osc (MHz)
     - Expected edges
     - Count
     - ``overflow``
     - ``fail``
     - ``done`` after ``test`` (us)
   * - running before ``test``
     - 2.8
     - 87.59
     - 88
     - 0
     - 0
     - 23.98
   * - running before ``test``
     - 3.5
     - 109.48
     - 110
     - 0
     - 0
     - 22.88
   * - running before ``test``
     - 4.6
     - 143.89
     - 144
     - 0
     - 0
     - 21.90
   * - running before ``test``
     - 8.184
     - 256.00
     - 256
     - 0
     - 0
     - 20.25
   * - started 6 us after ``test``
     - 3.5
     - 109.48
     - 110
     - 0
     - 0
     - 28.93
   * - started 10 us after ``test``
     - 2.7
     - 84.46
     - 85
     - 0
     - 0
     - 34.37
   * - started 20 us after ``test``
     - 2.7
     - 84.46
     - 85
     - 0
     - 0
     - 44.32
   * - running before ``test``
     - 12.0
     - 375.37
     - 375
     - 0
     - 0
     - 19.58
   * - running before ``test``
     - 16.368
     - 512.00
     - 511
     - 1
     - 0
     - 19.22
   * - running before ``test``
     - 20.0
     - 625.61
     - 511
     - 1
     - 0
     - 19.46
   * - running before ``test``
     - 40.0
     - 1251.22
     - 511
     - 1
     - 0
     - 20.56
   * - no oscillation
     - none
     - 0
     - 0
     - 0
     - 1
     - 40.11
   * - bursts of 12 periods, 1.2 us apart
     - 3.5
     - 0
     - 0
     - 0
     - 1
     - 40.11
   * - 10 periods, 2 us gap, then running
     - 3.5
     - 109.48
     - 110
     - 0
     - 0
     - 29.78
   * - 10 periods, 0.5 us gap, then running
     - 3.5
     - 109.48
     - 109
     - 0
     - 0
     - 25.45

The same run covers 3.0, 3.77, 4.1, 7.9 and 14.5 MHz and eight seeded random frequencies from 2.5 to
5 MHz at random phases, each within one edge. The 2 us gap started the run again (done 4.3 us later
than with the 0.5 us gap, which the rule bridges). With ``test`` dropped halfway through the window,
``done`` stayed low for the next 1902 cycles. After a drop of three cycles the next measurement
started afresh and counted 109 at 3.5 MHz.

A copy of the testbench that ran 300 random frequencies from 2.5 to 20 MHz with the same checks had
no failure, and its largest count error below saturation was 0.93 edges. A probe at 30, 31.5, 34 and
60 MHz overflowed, while 32.0, 32.736 and 33.5 MHz ended with ``fail``. The same probe showed that
1.2 MHz still becomes valid and 1.0 MHz does not.

The reset testbench holds ``rst_n`` low from time 0, then toggles ``test`` and ``rst_n`` at seeded
random times over 40000 cycles while ``osc`` runs in random bursts and pauses, during reset as
well. It found no unknown output in 81598 samples, over 22 runs that reached ``done`` and 3 that
ended with ``fail``.

In ngspice, with a 16.368 MHz clock and a 3.5 MHz square wave from 6 us after ``test``, both fed
through 1 kOhm, the cosimulated counter read 109 against 109.48, and ``done`` rose at 29.82 us for
``test`` at 1 us. With ``osc`` held low, ``done`` and ``fail`` rose at 41.12 us.

Physical flow
-------------

``flow/run.sh`` takes ``rtl/etalif_counter.sv`` through the kit's stock OpenROAD-flow-scripts in
``$FLOW_HOME`` on the sky130hd platform, with the settings in ``flow/config.mk`` and the constraints
in ``flow/constraint.sdc``. The flow reads the SystemVerilog itself through its slang front end
(``SYNTH_HDL_FRONTEND = slang``, which calls Yosys ``read_slang``), so no converted Verilog is kept.
Every output goes to ``build/flow/`` (the flow's ``WORK_HOME``), which the script empties before each
run. ``make flow`` runs the script, and so does the ``counter_flow`` bench of ``signoff/etalif.toml``.
The flow uses two threads, or ``FLOW_CORES`` if it is set.

Yosys maps the falling-edge counter onto negative-edge flops (``dfrtn_1``), so ``~osc`` leaves no
gate in the clock path, and both halves hang on one clock tree. The halves share no path, so the
duty cycle of ``osc`` does not enter the timing.

.. list-table::
   :header-rows: 1

   * - Clock or port
     - Constraint
   * - ``clk``
     - 61.1 ns (16.368 MHz)
   * - ``osc``
     - 25 ns (40 MHz, the fastest oscillation of the self-checking testbench)
   * - ``clk`` and ``osc``
     - asynchronous clock groups
   * - ``rst_n``, ``test``
     - input delay 12 ns from ``clk``, driven by ``buf_2``
   * - ``count[8:0]``, ``done``, ``overflow``, ``fail``
     - output delay 12 ns to ``clk``, 10 fF load

The clock groups cut every path between the domains. Each crossing goes through a two-flop
synchroniser, and the count is captured while the oscillation domain is still (see Window and
clock-domain crossing). The input delay on ``rst_n`` assumes that the reset is released from the
reference clock outside the counter, because the reference domain has no reset synchroniser of its
own.

The flow repairs at its slow and fast corners (``CORNERS = slow fast``) with the kit's
``ss_100C_1v60`` and ``ff_n40C_1v95`` Liberty, a hold margin of 0.2 ns and a setup margin of 0.5 ns.
The die follows from a core utilisation of 20 %, with a placement density of 0.40.

The figures are then taken from the routed result. ``flow/slack.tcl`` reads ``6_final.odb``,
``6_final.sdc`` and the flow's OpenRCX extraction ``6_final.spef`` in one OpenROAD session for each
corner, with that corner's Liberty alone, propagated clocks and ``set_timing_derate -early 0.95
-late 1.05``. The script prints the worst setup and hold slack over both corners, and the detailed
router's final count (``detailedroute__route__drc_errors`` in ``5_2_route.json``) as
``route_violations``. Note that the extraction uses the kit's nominal RC rules at both corners. A
failed step, a missing figure or a figure printed twice makes the script exit with status 1.

Results
~~~~~~~

These are the figures of ``signoff sim signoff/etalif.toml counter_flow``:

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ss_100C_1v60``
     - ``ff_n40C_1v95``
     - Limit
   * - worst setup slack (ns)
     - 21.664
     - 23.897
     - at least 0
   * - worst hold slack (ns)
     - 0.677
     - 0.208
     - at least 0
   * - router violations
     - 0
     -
     - 0

- The worst setup path runs inside the falling-edge counter (``fall_edges.count[1]`` to
  ``count[3]``) and uses 3.4 ns of the 25 ns ``osc`` period at ``ss_100C_1v60``. The worst path of
  the reference domain has 46.98 ns of slack.
- The worst hold paths are the first stages of the synchronisers (``toggle_sync`` and
  ``clear_sync``), which have no logic between the flops.
- The detailed router cleared 137, 35 and 23 violations in its first three passes and ended with 0.
- The die is 136.8 um x 136.8 um (18717 um2). It holds 362 cells besides 225 tap cells and the
  fill, among them 69 flops (53 ``dfrtp_1``, 13 ``dfrtn_1`` and 3 ``dfstp_1``). The cells and taps
  cover 4293 um2, 24.5 % of the core.
- Two runs of the bench on two threads took 4 min 34 s and 3 min 58 s of wall time, and 7.0 and 6.0
  CPU-minutes. Pin access in global and detailed routing takes most of it (63 s and 104 s in the
  first run).

Problems met
------------

- Icarus 13 returns 1 from ``$isunknown`` on any concatenation, even when every bit is known. The
  reset testbench first counted every sample as unknown, so it now tests each output alone.
- A reset that is only initialised to 0 in its declaration gives no falling edge in Icarus. The
  oscillation-domain flops see no ``osc`` edge before the oscillation starts, so they stayed unknown
  and the detector never fired. Both testbenches drive ``rst_n`` from an initial block, so it falls
  from x at time 0.
- With a wrong path, ``d_cosim`` prints "Unable to open input file", warns of mismatched input
  counts and runs on with every output at 0. ``tests/test_counter.py`` fails on either message.
- ngspice does not expand environment variables in ``sim_args`` (it does in ``.include`` paths),
  so the path cannot come from the environment.
- In an ngspice control block, ``>`` inside ``let`` is read as an output redirection. The deck
  compares with ``gt``.
- OpenSTA's ``sta::worst_slack_cmd`` returns seconds. Printed with ``%.3f``, every slack of the
  first flow run read 0.000, so ``flow/slack.tcl`` converts with ``sta::format_time``.
- bash does not carry ``set -e`` into a command substitution (dash does). A test of the report
  under bash with a missing slack printed 0.000, so ``flow/run.sh`` checks each substitution with
  ``|| exit 1`` and fails in either shell.
