ETALIF datasheet
================

ETALIF is the channel filter of a low-IF GPS L1 receiver in SKY130. It takes
the differential IF from a passive mixer, amplifies it by 10 dB and filters it
with a fifth-order Butterworth gm-C ladder whose -3 dB edge is 3.0 MHz. The IF
amplifier drives ladder node 1, where R2 (10 kOhm) is the source termination,
and a ninth transconductor terminates node 5. The two floating inductors are
gyrators with unequal transconductances (gm2/gm1 is 1.081 in L2 and 0.702 in
L4), so that each gyrator's internal node peaks at the level of the larger
ladder node it joins.
Each transconductor is a source-degenerated pair with its own common-mode loop,
and a 4-bit trim word switches binary slices of all nine together. In test mode
the load termination is removed and a small negative conductance is added, so
L4 and C5 oscillate at a frequency that tracks gm/C. A counter measures that
oscillation against the 16.368 MHz reference clock, and the trim procedure turns
the count into the trim word. The L2 gyrator with its capacitor arrays is drawn
in Magic (``doc/gyr2_core.rst``), and every other cell is a schematic.

Pins
----

=================================  ===========  ================================================
pin                                kind         function
=================================  ===========  ================================================
vdd, vss                           supply       1.7 to 1.9 V
inp, inn                           analog in    IF from the mixer, DC-coupled, common mode set
                                                to 1.16 V inside
outp, outn                         analog out   to the limiter, common mode 1.20 V
trim[3:0]                          digital in   trim word, static, code 7 nominal
test                               digital in   test mode: load termination off, -G, kick and
                                                squarer on
osc                                digital out  squared oscillation, low in normal mode
clk                                digital in   counter reference clock, 16.368 MHz
rst_n                              digital in   counter reset, asynchronous, active low
count[8:0]                         digital out  edges of osc counted in the window
done                               digital out  count valid, held while test is high
overflow                           digital out  count saturated at 511
fail                               digital out  no valid oscillation within 40 us of test
=================================  ===========  ================================================

Operating conditions
--------------------

=========================  ===========================================
condition                  range
=========================  ===========================================
supply                     1.7 to 1.9 V
temperature                -40 to 85 C
source                     2 x 200 Ohm (400 Ohm differential)
load                       0.3 pF a pin
reference clock            16.368 MHz
trim                       chosen at 27 C and 1.8 V, then held
=========================  ===========================================

The verification corners are tt (1.8 V, 27 C), ss (1.7 V, -40 C, resistors
and capacitors high) and ff (1.9 V, 85 C, resistors and capacitors low).

Performance
-----------

The figures come from one ``.ci/run`` on a clean clone of commit 887a9dc
(``signoff run signoff/etalif.toml -j 8``, its ``spec/values.csv``). The
typical figure is the tt corner, and the minimum and maximum are taken over
tt, ss and ff. The netlist column says what was simulated:

- extracted core: the whole channel, with the L2 core as its extraction
  (capacitance only, ``doc/gyr2_core.rst``) and every other cell as its
  schematic. The sign-off table labels these rows "schematic", because the
  configuration is of kind models, but each run folder's ``cells.spice``
  holds the core's extraction.
- schematic: the bias block alone, from its schematic.
- RTL and routed: the counter in Icarus, and its routed result at the flow's
  own slow and fast Liberty corners (``doc/counter.rst``).

============================================  ============  ======  ======  ======  =======  ==============  ==================
figure                                        limit         min     typ     max     unit     netlist         status
============================================  ============  ======  ======  ======  =======  ==============  ==================
-3 dB edge after trim                         2.76 to 3.24  2.95    2.96    3.03    MHz      extracted core  met
edge after trim, 5 mismatch samples at tt     2.76 to 3.24  2.95            2.96    MHz      extracted core  met
edge after trim, ss and ff at 1.7 V and 85 C  2.76 to 3.24  2.81            2.93    MHz      extracted core  met         
edge at code 7, untrimmed                     none          2.42    2.96    3.72    MHz      extracted core  reported
attenuation at 8 MHz against 1 MHz            at least 35   40.74   41.10   41.10   dB       extracted core  met
input-referred noise at 1 MHz                 at most 18    14.08   15.97   17.65   nV/rtHz  extracted core  met
noise, tt, ss and ff at 1.7 V and 85 C        at most 18    17.77   17.84   17.92   nV/rtHz  extracted core  met
noise, tt, ss and ff at 1.9 V and 85 C        at most 18    17.63   17.67   17.67   nV/rtHz  extracted core  met
input-referred noise at 1 MHz, stretch        at most 12    14.08   15.97   17.65   nV/rtHz  extracted core  missed
IM3, 2 x 50 mV at 1.9 and 2.1 MHz             at most -40   -43.02  -43.02  -40.97  dBc      extracted core  met         
IM3, tt and ff at -40 C                       at most -40   -43.56  -42.99  -42.99  dBc      extracted core  met
IM3, tt, ss and ff at 1.7 V and 85 C          at most -40   -42.74  -40.27  -38.56  dBc      extracted core  missed at ff
passband gain at 1 MHz, code 7                8 to 12       9.48    9.52    9.55    dB       extracted core  met
passband gain at 1 MHz, code 7, tt            9 to 11               9.52            dB       extracted core  met
supply power, normal mode, tt                 at most 4             3.98            mW       extracted core  met
test-mode start-up                            at most 20    4.4     5.2     6.4     us       extracted core  met
edge predicted from the count, error          at most 5     0.01    0.01    2.95    %        extracted core  met
phase margin, transconductor CM loops         at least 45   84.8    85.5    86.4    deg      extracted core  met
phase margin, IF amplifier buffer loop        at least 45   75.1    76.1    76.9    deg      extracted core  met
phase margin, IF amplifier CM loop            at least 45   111.8   113.1   114.3   deg      extracted core  met
phase margin, bias V/R loop                   at least 45   67.1    67.2    67.6    deg      extracted core  met
phase margin, bias reference loop             at least 45   68.5    69.6    70.6    deg      extracted core  met
bias start-up, 1 us supply ramp               at most 10    3.59    4.19    4.78    us       schematic       met
bias start-up, 1 ms supply ramp               at most 10    0       0       0       us       schematic       met
counter bench failures                        0                     0                        RTL             met
counter unknown outputs after reset           0                     0                        RTL             met
counter worst setup slack                     at least 0            21.664          ns       routed          met
counter worst hold slack                      at least 0            0.208           ns       routed          met
counter router violations                     0                     0                        routed          met
model against transistors, -3 dB edge         at most 3     0.06    1.19    2.07    %        model           met               
peak SFDR in 2 MHz, stretch                   at least 56   58.03   58.31   58.99   dB       model           met               
============================================  ============  ======  ======  ======  =======  ==============  ==================

The gain rows are at code 7. A trimmed part's gain moves with its code,
because the load termination follows the trim in full, the IF amplifier's
output mirror in half steps and R2 not at all. At the codes that the trim
procedure picked in the same run, the trim bench's noise runs give a gain of
9.52, 9.48 and 9.60 dB at tt, ss and ff at 1 MHz, and 9.29 to 9.60 dB at
85 C on both supply ends.

One binding row misses its limit in this run: IM3 at ff with 1.7 V and 85 C
(-38.56 dBc). Typical there meets it by 0.27 dB. It stands in ``signoff/pending``, and
``doc/failures/im3_tails.rst`` gives the cause. The noise stretch row
(12 nV/rtHz) is missed as well, and it gates nothing. The
model rows compare the Verilog-A model, fitted to block runs at each corner's
trimmed code, with the transistors (``doc/model.rst``).

Trim and test mode
------------------

The trim is chosen once per part on the tester, at 27 C and 1.8 V, and held
over supply and temperature. The tester does the following:

1. Power the part, run ``clk`` at 16.368 MHz, release ``rst_n`` and set
   ``trim[3:0]`` to 7. The procedure's constants are taken at code 7.
2. Raise ``test``. The counter waits for a valid oscillation, counts both
   edges of ``osc`` over 256 reference cycles (15.64 us) and then asserts
   ``done``. In the sign-off run ``done`` rose 21.8 to 25.0 us after
   ``test``, and a run that still counts ends at most 58.3 us after it. A
   part whose oscillation never becomes valid sets ``done`` and ``fail``
   40.1 us after ``test``.
3. While ``test`` is high, read ``count[8:0]``, ``done``, ``overflow`` and
   ``fail``.
4. Drop ``test``. The counter clears its outputs and the channel returns to
   normal mode.
5. Turn the read-back into the code and write it to ``trim[3:0]``::

      python3 -m etalif.trim COUNT --done 1 --overflow 0 --fail 0

The command prints the code (7 for a count of 109 or 110). It predicts the edge at
code 7 as 0.848 times the counted frequency and picks the code whose edge lies
nearest 3.0 MHz by the slice law of ``doc/counter.rst``. A read-back that
cannot give a code is refused, with the reason on stderr and exit status 1:

==============================================  =======================================
read-back                                       reason
==============================================  =======================================
``done`` low                                    the measurement did not finish
``fail`` set                                    the oscillation never became valid
``overflow`` set                                the counter saturated at 511
count outside 75 to 165                         the oscillator is dead or off its range
count above 511, negative or not an integer     the read-back is garbled
a flag other than 0 or 1                        the read-back is garbled
==============================================  =======================================

A refused part must be rejected, because no code can be trusted for it.

The trim bench of the sign-off run read these counts at 27 C and 1.8 V:

======  =====  ====  =================  =====================
corner  count  code  edge at code 7     edge after trim
                     (MHz, at corner)   (MHz, at corner)
======  =====  ====  =================  =====================
tt      109    7     2.96               2.96
ss      89     14    2.42               3.03
ff      140    1     3.72               2.95
======  =====  ====  =================  =====================

Largest input near the edge
---------------------------

The ladder's internal nodes peak near the edge, so the largest input there is
below the 50 mV per tone of the IM3 test. Two tones at 2.85 and 3.15 MHz keep
every ladder and gyrator node within 0.2 V a side up to 40 mV peak per tone
at the source (``python3 -m etalif.prototype``, "largest input near 3 MHz").
This figure comes from the ideal prototype ladder, not from a transistor run,
and IM3 has not been simulated at that level.

Curves
------

The curves are made by ``doc/plots.py`` (``make plots``) from two runs: the
sign-off run named above, of a clean clone of commit 887a9dc, and ``make
datasheet`` (``benches/datasheet.py``, at tt, on the same extracted core) in a
working copy whose circuits are those of that commit. We made the pictures
with ``python3 doc/plots.py --signoff DIR --datasheet RUN --commit 887a9dc``,
with ``DIR`` the sign-off run's ``build/signoff/etalif/spec`` and ``RUN`` the
datasheet run's ``build/datasheet/spec/datasheet/tt``.

.. figure:: datasheet_response.png

   Trimmed response from the source EMF at tt, ss and ff, each at the code
   that its own count gave (trim bench of the sign-off run). The dashed line
   marks 8 MHz.

.. figure:: datasheet_trim_codes.png

   Edge at every trim code at tt, 27 C and 1.8 V (``make datasheet``). Every
   transconductor has 25 + code units enabled, so its Gm goes with
   (25 + code)/32. On the extracted core the edges run from 2.26 MHz at
   code 0 to 3.79 MHz at code 15 and fit an exponent of 1.109, against the
   1.108 that the procedure uses (``make calibrate``).

.. figure:: datasheet_testmode.png

   Differential node 5 at tt and code 7, with ``test`` rising at 1 us
   (testmode bench of the sign-off run). The record ends when ``done`` rises.
   The envelope reaches 90 % of its settled 0.32 V peak 5.2 us after
   ``test``.

.. figure:: datasheet_noise.png

   Input-referred noise density at tt and code 7, with the source resistors
   silent (``make datasheet``). It is 15.97 nV/rtHz at 1 MHz, as in the trim
   bench, and 19.9 nV/rtHz at 100 kHz. Above the edge the ladder's gain
   falls, so the density referred to the input rises.

.. figure:: datasheet_twotone.png

   Output spectrum at tt and code 7 for two tones of 50 mV peak at 1.9 and
   2.1 MHz (im3 bench of the sign-off run), over the 10 us from 6 us with a
   Hann window. The upper product (2.3 MHz) is -43.1 dBc, against the bench's
   least-squares figure of -43.0 dBc. The group near 6 MHz holds the
   products at three times the tones.

.. figure:: etalif_gyr2.png
   :width: 400

   The drawn L2 core, 514.7 x 552.6 um (``make png``).
