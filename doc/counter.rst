Test-mode counter and trim procedure
====================================

In test mode the last gyrator oscillates, and the counter in ``rtl/etalif_counter.sv`` measures
that oscillation against the 16.368 MHz reference clock. The procedure in ``etalif/trim.py`` turns
the count into the 4-bit trim word.

Counter
-------

The counter has one clock domain (``clk``) and an asynchronous active-low reset. ``test`` and
``osc`` each enter through a two-flop synchroniser, and a third flop on ``osc`` detects its edges.
Both edges are counted, so the count is twice the number of oscillation cycles.

A measurement runs through three states:

- ``SETTLE`` waits 384 cycles (23.5 us) once the synchronised ``test`` is high, which leaves the
  oscillation time to start and settle.
- ``WINDOW`` counts ``osc`` edges for 512 cycles (31.28 us).
- ``HOLD`` keeps ``count`` and raises ``done`` for as long as ``test`` stays high.

Whenever the synchronised ``test`` is low the counter returns to ``SETTLE`` and clears ``count``,
``done`` and ``overflow``. A measurement that loses ``test`` is abandoned without ``done``, and the
next rise of ``test`` starts afresh. During reset every output is 0.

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
     - squared oscillation, asynchronous to ``clk``
   * - ``count[8:0]``
     - out
     - edges of ``osc`` in the window, saturating at 511
   * - ``done``
     - out
     - result valid, held while ``test`` is high
   * - ``overflow``
     - out
     - the count reached 511

Timing
------

- ``done`` rises 898 clock cycles (54.9 us) after ``test``: two for the synchroniser, 384 of
  settling and 512 of window.
- The count is 2 x f_osc x 31.28 us within one edge either way. One count is 16.0 kHz of f_osc,
  and the untrimmed range of 2.8 to 4.6 MHz gives counts of 175 to 288.
- Each half period of ``osc`` must last at least one clock cycle to be seen. At 4.6 MHz it lasts
  1.78 cycles.

The counter sees at most one edge per clock cycle, so it can never pass 512 in its window and can
never wrap. The edge that brings the count to 511 sets ``overflow``, and the count then holds.
This happens only near half the clock rate (8.184 MHz).

Note that an oscillation above 8.184 MHz aliases after the synchroniser and reads low. In
simulation 12 MHz gave a count of 273, which looks like a slow part and lies inside the trim
procedure's accepted range. Neither ``overflow`` nor the range check catches this, so the test
oscillator must stay below 8 MHz at every corner.

ngspice model
-------------

ngspice runs the counter through ``d_cosim`` and Icarus. The wrapper ``etalif_counter_cosim`` in
``rtl/etalif_counter_cosim.sv`` has one input vector ``{clk, rst_n, test, osc}`` and one output
vector ``{overflow, done, count[8:0]}``, because Verilator's ``vlnggen`` reorders ports and
``d_cosim`` maps the first node of an instance onto the most significant bit.

``spice/etalif_counter_cosim.sp`` holds the subcircuit::

   .subckt etalif_counter_cosim vdd vss clk rst_n test osc count0 count1 count2 count3 count4
   + count5 count6 count7 count8 done overflow

Its inputs pass through ``adc_bridge`` with a threshold of 0.9 V, and its outputs through
``dac_bridge`` at 0 and 1.8 V. The bridges keep the XSPICE default delay of 1 ns. ``vdd`` and ``vss``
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

The procedure takes the oscillation frequency as f_osc = count / (2 x 31.28 us) and predicts the
normal-mode edge at code 7 as ``RHO`` x f_osc. ``RHO`` is 0.85 from the design and will be set from
the typical corner alone. The edge at another code follows the slice law

   edge(code) = edge(7) x ((25 + code) / 32) ^ 1.1

The exponent is 1.1 rather than 1 because the load termination follows the trim while the source
termination R2 does not. The procedure returns the code 0 to 15 whose edge lies nearest 3.0 MHz.

It raises ``TrimError`` (a ``ValueError``) for a read-back that cannot give a code:

- ``done`` low, or ``overflow`` set
- a count outside 150 to 330, which covers a dead oscillator (0)
- a count above 511, negative, not an integer or not a number (``None``, ``x``, ``1z0``, 12.5)
- a ``done`` or ``overflow`` flag other than 0 or 1

From the command line, ``python3 -m etalif.trim 221 --done 1 --overflow 0`` prints the code (7 at
``RHO`` = 0.85). A refused read-back prints the reason on stderr and exits with status 1.

Verification
------------

``benches/counter_rtl.sh`` compiles and runs the two Icarus testbenches from the project root and
prints ``failures`` and ``unknown_outputs``. ``tests/test_counter.py`` runs the same testbenches,
checks synthesis in Yosys for latches and runs ``tests/cases/counter_cosim.sp`` in ngspice.
``tests/test_trim.py`` holds codes worked out from the slice law, both sides of three code
boundaries, and the refused read-backs.

The self-checking testbench drives ``osc`` from a behavioural oscillator with a ``real`` period.
These are the counts it gave:

.. list-table::
   :header-rows: 1

   * - f_osc (MHz)
     - Expected edges
     - Count
     - ``overflow``
   * - 2.8
     - 175.17
     - 175
     - 0
   * - 3.0
     - 187.68
     - 188
     - 0
   * - 3.5
     - 218.96
     - 219
     - 0
   * - 3.77
     - 235.86
     - 236
     - 0
   * - 4.1
     - 256.50
     - 257
     - 0
   * - 4.6
     - 287.78
     - 288
     - 0
   * - 7.9
     - 494.23
     - 495
     - 0
   * - 8.184
     - 512.00
     - 511
     - 1
   * - none
     - 0
     - 0
     - 0

In every case ``done`` rose 898 cycles after ``test``. With ``test`` dropped halfway through the
window, ``done`` stayed low for the next 1796 cycles. After a drop of three cycles the next
measurement started afresh and counted 219 at 3.5 MHz. The reset testbench holds ``rst_n`` low
from time 0, then toggles ``test``, ``osc`` and ``rst_n`` at seeded random times over 6000 cycles.
It found no unknown output in 13064 samples.

In ngspice, with a 16.368 MHz clock and a 3.5 MHz square wave fed through 1 kOhm, the cosimulated
counter read 219 against 218.96, and ``done`` rose at 55.84 us for ``test`` at 1 us.

Problems met
------------

- Icarus 13 returns 1 from ``$isunknown`` on any concatenation, even when every bit is known. The
  reset testbench first counted every sample as unknown, so it now tests each output alone.
- With a wrong path, ``d_cosim`` prints "Unable to open input file", warns of mismatched input
  counts and runs on with every output at 0. ``tests/test_counter.py`` fails on either message.
- ngspice does not expand environment variables in ``sim_args`` (it does in ``.include`` paths),
  so the path cannot come from the environment.
- In an ngspice control block, ``>`` inside ``let`` is read as an output redirection. The deck
  compares with ``gt``.
